# ----------------------------------------------------------------
# test_caps_layout.py : placement map of the MDAC capacitor array
# ----------------------------------------------------------------
import re
from collections import defaultdict
from fractions import Fraction
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "mdac_caps.tcl"
PIECE_UNITS = {"0": 8, "1": 4, "2": 2, "3": 1, "4": 1}
CAPACITORS = ("AP", "AN", "BP", "BN")
SIZE = 10
UNIT = re.compile(r"^(AP|AN|BP|BN)([0-4])$")


def read_grid(text):
    match = re.search(r"set placement \{(.*?)\}", text, re.S)
    if match is None:
        raise ValueError("no placement map")
    rows = [line.split() for line in match.group(1).splitlines() if line.strip()]
    if len(rows) != SIZE or any(len(row) != SIZE for row in rows):
        raise ValueError("placement map is not 10 by 10")
    return rows


def check_grid(rows):
    units = defaultdict(list)
    last = SIZE - 1
    for i, row in enumerate(rows):
        for j, label in enumerate(row):
            ring = i in (0, last) or j in (0, last)
            if ring:
                if label != "DUM":
                    raise ValueError(f"ring broken at line {i + 1}, column {j + 1}")
                continue
            if UNIT.match(label) is None:
                raise ValueError(f"unknown label {label!r}")
            units[label].append((i, j))

    for capacitor in CAPACITORS:
        for piece, count in PIECE_UNITS.items():
            found = len(units[capacitor + piece])
            if found != count:
                raise ValueError(f"{capacitor}{piece} has {found} units, not {count}")

    centre = (Fraction(last, 2), Fraction(last, 2))

    def centroid(places):
        return (Fraction(sum(i for i, _ in places), len(places)),
                Fraction(sum(j for _, j in places), len(places)))

    for capacitor in CAPACITORS:
        whole = [place for piece in PIECE_UNITS for place in units[capacitor + piece]]
        if centroid(whole) != centre:
            raise ValueError(f"{capacitor} is off centre")
        for piece in "012":
            if centroid(units[capacitor + piece]) != centre:
                raise ValueError(f"{capacitor}{piece} is off centre")

    # the N side is the mirror image of the P side about the vertical axis
    for i, row in enumerate(rows[1:-1], start=1):
        for j, label in enumerate(row[1:-1], start=1):
            twin = rows[i][last - j]
            if twin != label[0] + {"P": "N", "N": "P"}[label[1]] + label[2]:
                raise ValueError(f"{label} at line {i + 1} has no mirror twin")


@pytest.fixture
def grid():
    return read_grid(SCRIPT.read_text())


def test_drawn_map_passes(grid):
    check_grid(grid)
    assert sum(row.count("DUM") for row in grid) == 36


def test_reader_needs_a_map():
    with pytest.raises(ValueError):
        read_grid("set outward {5 4 4 4 4 4 4 5}\n")


def test_short_line_fails(grid):
    text = "set placement {\n" + "\n".join(" ".join(row) for row in grid) + "\n}\n"
    with pytest.raises(ValueError, match="10 by 10"):
        read_grid(text.replace("DUM AN0 BP0", "DUM AN0", 1))


def swapped(grid, first, second):
    rows = [list(row) for row in grid]
    (a, b), (c, d) = first, second
    rows[a][b], rows[c][d] = rows[c][d], rows[a][b]
    return rows


def relabelled(grid, place, label):
    rows = [list(row) for row in grid]
    rows[place[0]][place[1]] = label
    return rows


@pytest.mark.parametrize("change, message", [
    (lambda g: relabelled(g, (0, 4), "AP0"), "ring broken"),
    (lambda g: relabelled(g, (4, 0), "BN3"), "ring broken"),
    (lambda g: relabelled(g, (1, 1), "AP5"), "unknown label"),
    (lambda g: relabelled(g, (1, 1), "ap0"), "unknown label"),
    (lambda g: relabelled(g, (1, 1), "AN1"), "units, not"),
    (lambda g: relabelled(g, (5, 4), "BP3"), "units, not"),
])
def test_miscounted_map_fails(grid, change, message):
    with pytest.raises(ValueError, match=message):
        check_grid(change(grid))


def test_moved_piece_fails(grid):
    # a 4-unit piece traded with an 8-unit piece keeps every count
    assert grid[1][3] == "BN1" and grid[1][2] == "BP0"
    rows = swapped(grid, (1, 3), (1, 2))
    with pytest.raises(ValueError, match="off centre"):
        check_grid(rows)


def test_unmirrored_map_fails(grid):
    # the two single units of BP exchanged keep every count and centroid
    assert grid[5][5] == "BP3" and grid[4][4] == "BP4"
    rows = swapped(grid, (5, 5), (4, 4))
    with pytest.raises(ValueError, match="mirror"):
        check_grid(rows)
