# ----------------------------------------------------------------
# test_swing.py : OTA output swing with 70 dB of gain
# ----------------------------------------------------------------
import numpy as np
import pytest

from benches import swing

TARGETS = np.round(np.arange(-0.80, 0.8001, 0.02), 4)
CENTRE = 0.52


def write_table(path, target, outp, outn, gain):
    lines = [" ".join(swing.COLUMNS)]
    lines += [f"{t:g} {p:.6f} {n:.6f} {g:.4f}" for t, p, n, g in zip(target, outp, outn, gain)]
    path.write_text("\n".join(lines) + "\n")


def outputs(target):
    return CENTRE + target / 2, CENTRE - target / 2


def tent_gain(output, low, high, peak=86.0):
    """Gain flat at the peak, with 200 dB/V slopes through 70 dB at low and high."""
    rising = swing.MIN_GAIN_DB + 200 * (output - low)
    falling = swing.MIN_GAIN_DB + 200 * (high - output)
    return np.minimum(peak, np.minimum(rising, falling))


def run_main(folder, monkeypatch, capsys, log="No. of Data Rows : 1\n"):
    if log is not None:
        (folder / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = swing.main()
    return code, capsys.readouterr()


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# ---------------------------------------------------------------- known answer

def test_symmetric_edges_are_interpolated(tmp_path, monkeypatch, capsys):
    outp, outn = outputs(TARGETS)
    # edges between grid points, 0.263 and 0.777 for both sides
    gain = np.minimum(tent_gain(outp, 0.263, 0.777), tent_gain(outn, 0.263, 0.777))
    write_table(tmp_path / "swing.dat", TARGETS, outp, outn, gain)

    code, out = run_main(tmp_path, monkeypatch, capsys)

    assert code == 0
    values = figures(out.out)
    assert values["swing_low_v"] == pytest.approx(0.263, abs=1e-4)
    assert values["swing_high_v"] == pytest.approx(0.777, abs=1e-4)
    assert values["gain_center_db"] == pytest.approx(86.0, abs=1e-3)


def test_centre_gain_is_taken_at_zero_target(tmp_path):
    outp, outn = outputs(TARGETS)
    gain = 80 - 10 * np.abs(TARGETS)
    write_table(tmp_path / "swing.dat", TARGETS, outp, outn, gain)

    _, _, centre_gain = swing.swing(*swing.read_table(tmp_path / "swing.dat"))

    assert centre_gain == pytest.approx(80.0)


def test_rows_in_any_order(tmp_path):
    outp, outn = outputs(TARGETS)
    gain = np.minimum(tent_gain(outp, 0.305, 0.735), tent_gain(outn, 0.305, 0.735))
    order = np.random.default_rng(1).permutation(len(TARGETS))
    write_table(tmp_path / "swing.dat", TARGETS[order], outp[order], outn[order], gain[order])

    low, high, _ = swing.swing(*swing.read_table(tmp_path / "swing.dat"))

    assert (low, high) == pytest.approx((0.305, 0.735), abs=1e-4)


# ---------------------------------------------------------------- contiguous range

def test_gap_in_the_range_stops_it(tmp_path):
    outp, outn = outputs(TARGETS)
    gain = np.full_like(outp, 85.0)
    # one dip under 70 dB at a target of +0.30, outp 0.67 and outn 0.37
    gain[np.isclose(TARGETS, 0.30)] = 65.0
    write_table(tmp_path / "swing.dat", TARGETS, outp, outn, gain)

    low, high, _ = swing.swing(*swing.read_table(tmp_path / "swing.dat"))

    # the dip cuts both sides, so the range is that of the negative targets, mirrored
    edge_high = 0.66 + (0.67 - 0.66) * (85 - 70) / (85 - 65)
    edge_low = 0.38 - (0.38 - 0.37) * (85 - 70) / (85 - 65)
    assert high == pytest.approx(edge_high, abs=1e-6)
    assert low == pytest.approx(edge_low, abs=1e-6)


def test_sweep_end_bounds_the_range(tmp_path):
    outp, outn = outputs(TARGETS)
    gain = np.full_like(outp, 85.0)
    write_table(tmp_path / "swing.dat", TARGETS, outp, outn, gain)

    low, high, _ = swing.swing(*swing.read_table(tmp_path / "swing.dat"))

    assert (low, high) == pytest.approx((CENTRE - 0.40, CENTRE + 0.40), abs=1e-6)


# ---------------------------------------------------------------- unequal ends

@pytest.mark.parametrize("sign", [1, -1])
def test_unequal_ends_take_the_narrower_side(tmp_path, sign):
    # the gain falls at target +0.50 on one side and -0.70 on the other
    outp, outn = outputs(TARGETS)
    gain = np.where(sign * TARGETS > 0.50, 60.0, 85.0)
    gain = np.where(sign * TARGETS < -0.70, 60.0, gain)
    write_table(tmp_path / "swing.dat", TARGETS, outp, outn, gain)

    low, high, _ = swing.swing(*swing.read_table(tmp_path / "swing.dat"))

    # either side reaches 0.25 off the centre toward one rail and 0.35 toward the other
    edge_near = 0.25 + 0.01 * 15 / 25
    edge_far = 0.35 + 0.01 * 15 / 25
    assert low == pytest.approx(CENTRE - edge_near, abs=1e-6)
    assert high == pytest.approx(CENTRE + edge_near, abs=1e-6)
    assert edge_far > edge_near


def test_unequal_sides_take_the_worse_side(tmp_path):
    # outp a little lower than the mirror of outn, so the sides differ
    outp, outn = outputs(TARGETS)
    outp = outp - 0.01
    gain = np.where(np.abs(TARGETS) > 0.60, 60.0, 85.0)
    write_table(tmp_path / "swing.dat", TARGETS, outp, outn, gain)

    low, high, _ = swing.swing(*swing.read_table(tmp_path / "swing.dat"))

    edge = 0.30 + 0.01 * 15 / 25
    assert low == pytest.approx(CENTRE - edge, abs=1e-6)
    assert high == pytest.approx(CENTRE + edge - 0.01, abs=1e-6)


# ---------------------------------------------------------------- failures

def test_no_point_reaches_the_bound(tmp_path, monkeypatch, capsys):
    outp, outn = outputs(TARGETS)
    write_table(tmp_path / "swing.dat", TARGETS, outp, outn, np.full_like(outp, 69.0))

    code, out = run_main(tmp_path, monkeypatch, capsys)

    assert code == 1
    assert "no point reaches 70 dB" in out.err
    assert "swing_low_v" not in out.out


def test_centre_under_the_bound_fails(tmp_path):
    outp, outn = outputs(TARGETS)
    gain = np.where(np.abs(TARGETS) < 0.1, 60.0, 85.0)
    write_table(tmp_path / "swing.dat", TARGETS, outp, outn, gain)

    with pytest.raises(swing.SwingError, match="centre"):
        swing.swing(*swing.read_table(tmp_path / "swing.dat"))


def test_one_sided_sweep_fails(tmp_path):
    half = TARGETS[TARGETS > 0]
    outp, outn = outputs(half)
    write_table(tmp_path / "swing.dat", half, outp, outn, np.full_like(outp, 85.0))

    with pytest.raises(swing.SwingError, match="both signs"):
        swing.swing(*swing.read_table(tmp_path / "swing.dat"))


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys)

    assert code == 1
    assert "missing" in out.err


def test_transient_operating_point_fails(tmp_path, monkeypatch, capsys):
    outp, outn = outputs(TARGETS)
    write_table(tmp_path / "swing.dat", TARGETS, outp, outn, np.full_like(outp, 85.0))
    log = "Note: Transient op started\nNote: Transient op finished successfully\n"

    code, out = run_main(tmp_path, monkeypatch, capsys, log=log)

    assert code == 1
    assert "transient" in out.err
    assert "swing_low_v" not in out.out


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    outp, outn = outputs(TARGETS)
    write_table(tmp_path / "swing.dat", TARGETS, outp, outn, np.full_like(outp, 85.0))

    code, out = run_main(tmp_path, monkeypatch, capsys, log=None)

    assert code == 1
    assert "run.log: missing" in out.err


def test_missing_folder_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert swing.main() == 2


@pytest.mark.parametrize("text", [
    "",
    "target_v outp_v outn_v\n0 0.5 0.5\n",
    "target_v outp_v outn_v gain_db\n",
    "target_v outp_v outn_v gain_db\n-0.02 0.51 0.53 85\n0 0.52 0.52 85\n0.02 0.53 0.51\n",
    "target_v outp_v outn_v gain_db\n-0.02 0.51 0.53 85\n0 0.52 0.52 nan\n0.02 0.53 0.51 85\n",
    "target_v outp_v outn_v gain_db\n-0.02 0.51 0.53 85\n0 0.52 0.52 x\n0.02 0.53 0.51 85\n",
    "target_v outp_v outn_v gain_db\n0 0.51 0.53 85\n0 0.52 0.52 85\n0.02 0.53 0.51 85\n",
])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "swing.dat").write_text(text)

    code, out = run_main(tmp_path, monkeypatch, capsys)

    assert code == 1
    assert out.err.startswith("swing:")
    assert "swing_low_v" not in out.out
