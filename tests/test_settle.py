# ----------------------------------------------------------------
# test_settle.py : set settling measurements of mdac_settle
# ----------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import phases, settle, waves
from pincyc import correction

LSB = correction.LSB_VOLTS


def write_ramp(path, slow, stop_ns=None, garble=False):
    """Differential output of 1 mV per ns about VCM, so every sample names its own instant."""
    stop_ns = stop_ns or settle.stop_ns(settle.schedule(slow))
    time = np.arange(0, stop_ns + 0.5, 1.0) * 1e-9
    difference = time * 1e6
    lines = ["time v(outp) v(outn)"]
    lines += [f"{t:.12e} {0.55 + d / 2:.12e} {0.55 - d / 2:.12e}" for t, d in zip(time, difference)]
    if garble:
        lines[len(lines) // 2] = "1.0e-6 0.6 nan?"
    path.write_text("\n".join(lines) + "\n")
    return path


def full(value=0.0):
    return {(kind, *pair): value for pair in settle.MEASURED for kind in settle.KINDS}


# ---------------- sampling instants ----------------

def test_instants_at_1_2_megahertz(tmp_path):
    found = settle.outputs(write_ramp(tmp_path / "fast.dat", 1), 1)
    # two reset clocks of 2500/3 ns; P2E ends 10 ns before the clock ends, P1E 10 ns before CLK falls
    assert found["amplify", 0, 1] == pytest.approx(2.489, abs=1e-6)
    assert found["hold", 0, 1] == pytest.approx(2.5 + 1.25 / 3 - 0.011, abs=1e-6)
    # conversion 1 starts twelve clocks later
    assert found["amplify", 1, 5] == pytest.approx(2.489 + 16 * 2.5 / 3, abs=1e-6)
    assert found["hold", 1, 10] == pytest.approx(2.5 + 21 * 2.5 / 3 + 1.25 / 3 - 0.011, abs=1e-6)


def test_instants_at_slow_clock(tmp_path):
    found = settle.outputs(write_ramp(tmp_path / "slow.dat", settle.SLOW), settle.SLOW)
    period = 8 * 2.5 / 3
    assert found["amplify", 0, 1] == pytest.approx(3 * period - 0.011, abs=1e-6)
    assert found["hold", 0, 1] == pytest.approx(3.5 * period - 0.011, abs=1e-6)


def test_wave_short_of_the_last_instant_fails(tmp_path):
    path = write_ramp(tmp_path / "short.dat", 1, stop_ns=15000)
    with pytest.raises(waves.WaveError):
        settle.outputs(path, 1)


def test_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        settle.outputs(tmp_path / "none.dat", 1)
    with pytest.raises(waves.WaveError):
        settle.outputs(write_ramp(tmp_path / "bad.dat", 1, garble=True), 1)


# ---------------- errors ----------------

def test_first_cycle_error_is_half_the_residue_difference():
    fast, settled = full(), full()
    fast["amplify", 0, 1], settled["amplify", 0, 1] = 0.4976, 0.4988
    assert settle.cycle_error_lsb(fast, settled, "amplify", 0, 1) == pytest.approx(-0.6e-3 / LSB)
    assert settle.error_lsb(0.4976, 0.4988) == pytest.approx(0.6e-3 / LSB)


def test_carried_input_difference_is_removed():
    fast, settled = full(), full()
    fast["hold", 1, 1] = 1e-3
    fast["amplify", 1, 2] = 3e-3
    fast["hold", 1, 2] = 1.6e-3
    assert settle.cycle_error_lsb(fast, settled, "amplify", 1, 2) == pytest.approx(0.5e-3 / LSB)
    assert settle.cycle_error_lsb(fast, settled, "hold", 1, 2) == pytest.approx(-0.2e-3 / LSB)


@pytest.mark.parametrize("errors", [{5: 0.2e-3, 6: -0.9e-3}, {5: -0.9e-3, 6: 0.2e-3}])
def test_worst_of_set_in_either_order(errors):
    fast, settled = full(), full()
    # each residue difference is twice the cycle's own error plus twice the one carried in
    carried = 0.0
    for cycle in range(5, settle.AMPLIFY_CYCLES + 1):
        carried = 2 * (errors.get(cycle, 0.0) + carried)
        fast["amplify", 1, cycle] = fast["hold", 1, cycle] = carried
    found = settle.figures(fast, settled)
    assert found["amplify_error_lsb_1"] == pytest.approx(0.9e-3 / LSB)
    assert found["hold_error_lsb_1"] == pytest.approx(0.9e-3 / LSB)
    assert found["amplify_error_lsb_8"] == 0


@pytest.mark.parametrize("values", [(0.1, -0.4), (-0.4, 0.1)])
def test_worst_picks_magnitude(values):
    value, key = settle.worst(dict(zip("ab", values)))
    assert (value, key) == (-0.4, "ab"[values.index(-0.4)])


def test_row_reads_conversion_0_only():
    fast, settled = full(), full()
    fast["amplify", 0, 1] = 1e-3
    fast["amplify", 1, 1] = -3e-3
    found = settle.figures(fast, settled)
    assert found["error_lsb"] == pytest.approx(0.5e-3 / LSB)
    assert found["amplify_error_lsb_16"] == pytest.approx(1.5e-3 / LSB)


def test_missing_or_nan_output_fails():
    fast, settled = full(), full()
    del fast["hold", 1, 4]
    with pytest.raises(KeyError):
        settle.figures(fast, settled)
    fast = full()
    fast["amplify", 1, 7] = math.nan
    with pytest.raises(ValueError):
        settle.figures(fast, settled)
    with pytest.raises(ValueError):
        settle.worst({})


def test_drift_out_of_range_leaves_later_cycles_out():
    fast, settled = full(0.2), full(0.2)
    settled["hold", 1, 8] = -0.6
    kept = settle.usable(fast, settled)
    assert ("amplify", 1, 8) in kept
    assert ("hold", 1, 7) in kept
    assert ("hold", 1, 8) not in kept
    assert ("amplify", 1, 9) not in kept
    assert ("amplify", 0, 1) in kept
    # a large own error in cycle 9 must not count once cycle 8 has left the range
    fast["amplify", 1, 9] = 0.2 + 0.1
    found = settle.figures(fast, settled, kept=kept)
    assert found["amplify_error_lsb_1"] == 0
    assert found["hold_error_lsb_1"] == 0


def test_row_outside_range_fails():
    fast, settled = full(0.2), full(0.2)
    fast["amplify", 0, 1] = 0.6
    with pytest.raises(ValueError, match="0.6"):
        settle.usable(fast, settled)
    fast["amplify", 0, 1] = math.nan
    with pytest.raises(ValueError):
        settle.usable(fast, settled)


def test_set_with_every_cycle_out_of_range_fails():
    fast, settled = full(0.2), full(0.2)
    fast["amplify", 1, 4] = -0.6
    kept = settle.usable(fast, settled)
    with pytest.raises(ValueError, match="amplify cycle of the 2-unit set"):
        settle.figures(fast, settled, kept=kept)


# ---------------- stimulus ----------------

def test_stimulus_steps_and_range():
    settle.check_stimuli()
    first = settle.steps(*settle.STIMULI[0])
    sets = settle.steps(*settle.STIMULI[1])
    assert first[0] == pytest.approx(0.5)
    assert all(abs(step) == pytest.approx(1 / 3) for step in sets[1:])
    assert settle.residues(0.5, (1, 0)) == pytest.approx([0.5, 1.0])
    with pytest.raises(ValueError):
        settle.check_stimuli([(0.5, (1, 0) + (1,) * 8)])
    with pytest.raises(ValueError):
        settle.check_stimuli([(0.5, (1,) * 9)])


def test_dac_selects_follow_decisions():
    timing = settle.schedule(1)
    selects = settle.dac_selects(timing, [(0.5, (1, -1, 0)), (0.1, (-1,))])
    assert selects["dacp"] == [timing.phase(1, "P2", 0)]
    assert selects["dacn"] == [timing.phase(2, "P2", 0), timing.phase(1, "P2", 1)]
    for start, end in selects["dacz"]:
        for other in selects["dacp"] + selects["dacn"]:
            assert end < other[0] or start > other[1]
    assert any(start < timing.phase(3, "P2", 0)[0] and end > timing.phase(3, "P2", 0)[1]
               for start, end in selects["dacz"])


def test_deck_drives_every_select(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = settle.deck(tmp_path, 1)
    assert "dacp dacn dacz bs1" in text
    for name in ("dacp", "dacn", "dacz"):
        assert f"\nv{name} {name}_s 0 pwl(" in text
    change = float(settle.schedule(1).start(phases.CLOCKS, 0))
    assert f"{change + 1:.3f}n {0.55 + 1 / 12:.9f}" in text
