# ----------------------------------------------------------------
# spice.py : ngspice runs of the command benches
# ----------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path


class SpiceError(Exception):
    pass


def _given(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set; run the bench through signoff")
    return value


def header():
    return _given("SIGNOFF_HEADER")


def netlist():
    return _given("SIGNOFF_NETLIST")


def run_folder():
    folder = Path(_given("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def stdcells(folder, names):
    """The named kit cells, copied out of the kit's netlist for the bench's own drivers."""
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = source.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise SpiceError(f"{name} is not in {source}")
        found.append(match.group(0))
    path = Path(folder) / "bench_cells.spice"
    path.write_text("\n".join(found) + "\n")
    return path


def run(deck, log, outputs):
    """One ngspice run on one thread; a non-zero exit, an error line or a missing output fails."""
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=Path(deck).parent,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    bad = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)
           or "timestep too small" in line]
    if result.returncode != 0 or bad:
        raise SpiceError(f"{deck}: ngspice exit {result.returncode}: {(bad or [result.stderr.strip()])[0]}")
    for path in outputs:
        if not Path(path).is_file() or Path(path).stat().st_size == 0:
            raise SpiceError(f"{deck}: ngspice wrote no {path}")
