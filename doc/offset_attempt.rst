.. ----------------------------------------------------------------
.. offset_attempt.rst : OTA offset sizing and its results
.. ----------------------------------------------------------------

=====================
OTA offset resizing
=====================

1. Design
=========

The folding sinks and the top sources of the OTA ran in weak inversion
at about the pair's current density. Their gm was larger than the
pair's, so their threshold mismatch dominated the input offset (2.84 mV
sigma). They now run in strong inversion at long channel length, which
lowers gm at the same current and raises the gate area. The pair, the
tail, the second-stage PMOS and every branch current are unchanged.

Every NMOS on VBN or VCTRL shares the new length of 24 um, so the
mirrors keep tracking the reference across corners. The sizes are given
in the next table (one unit, per-side units unchanged in number).

============ ============== ============== =====================================
Device       Before         After          Reason
============ ============== ============== =====================================
MBPk, MBNk   4.2u/2u        2.8u/24u       sinks, strong inversion for offset
MUPk, MUNk   4u/2u          4u/6u          top sources, strong inversion
MDk          4u/2u          4u/6u          diode, matched to the top sources
MCk          3.0u/2u        2.15u/24u      VBN density at VCTRL = VBN
MLPk, MLNk   8.4u/2u        7.7u/24u       VBN density, 5.2 uA kept
MCPP, MCPN   8u/1u          16u/1u         lower saturation voltage
MN7 (bias)   6u/2u          4.3u/24u       VBN reference, 2.7 uA
MR2 (bias)   6u/2u          5u/24u         VCMI replica current kept at 3.2 uA
MN9 (bias)   0.5u/5u        0.5u/18u       VBNC up, folding node near 0.3 V
MP9 (bias)   2.6u/1u        5.2u/1u        replica of the wider cascode
R1 (bias)    0.5u x 15u     0.5u x 16.5u   0.25 V across the top sources
============ ============== ============== =====================================

The long sinks need about 0.26 V of saturation voltage at tt, so VBNC is
raised with a longer MN9 and the folding node sits at 0.39 V at tt and
0.30 V at ss_cold. The top sources and their cascode must fit between
VDD and the first-stage output, one VSG of the second stage below VDD
(0.41 V at tt). This limits the top sources to about 0.2 V of saturation
voltage, and the cascode is widened to leave them room.

2. Results
==========

Every figure in the next table is from the schematic netlists through
``signoff sim signoff/pincyc.toml BENCH --corner CORNER``, with 30
samples for ``ota_offset``. The output common mode is the centre point
of ``ota_swing``.

=========================== ======== ========== ========== ========
Figure                      Corner   Before     After      Row
=========================== ======== ========== ========== ========
ota_offset sigma (mV)       tt       2.84       0.549      <= 0.6
swing_low_v (V)             tt       0.102      0.091      <= 0.27
swing_high_v (V)            tt       0.977      0.986      >= 0.83
gain_center_db              tt       78.7       97.3
output common mode (V)      tt       0.5398     0.5386     0.55 +/- 0.03
pm_deg                      tt       64.81      63.16      >= 60
cm_pm_deg                   tt       52.04      66.07      >= 45
ota_full_ua                 tt       60.44      61.08
vcmi_v (V)                  tt       0.455      0.451
swing_low_v (V)             ss_cold  0.111      0.079      <= 0.27
swing_high_v (V)            ss_cold  0.975      1.003      >= 0.83
output common mode (V)      ss_cold  0.5434     0.5406     0.55 +/- 0.03
pm_deg                      ss_cold  64.98      63.25      >= 60
cm_pm_deg                   ss_cold  53.07      64.86      >= 45
ota_full_ua                 ss_cold  60.24      59.69
vcmi_v (V)                  ss_cold  0.187      0.162
=========================== ======== ========== ========== ========

A hand estimate from the tt operating point gives 0.45 mV from the
pair, 0.37 mV from the sinks and 0.32 mV from the top sources, 0.67 mV
in all. The 30-sample sigma of 0.549 mV is within the spread of a
30-sample estimate of that figure (about 13%), so the margin to the row
is small.

3. Sizings tried
================

Attempt 1 changed the netlists only, in an operating-point deck at tt
and at ss 1.08 V -40 C. It had the sinks at 3u/24u, the top sources and
diodes at 3u/6u, the loads at 6u/24u, MN7 and MR2 at 4.3u/24u and MN9 at
0.5u/12u. The estimate was 0.68 mV. The top sources sat 14 mV inside
triode at tt, the sinks carried 1.82 uA in place of 1.69 uA and the
loads 4.06 uA in place of 5.24 uA, because the short devices had drawn
extra current from their drain voltage. No bench was run on it.

Attempt 2 was the sizing of section 1 with MR2 at 4.3u/24u. It gave an
``ota_offset`` sigma of 0.550 mV, and in ``ota_loop`` at tt 63.08
degrees, 65.76 degrees of common-mode margin and 61.09 uA. VCMI rose to
0.514 V at tt, because the long MR2 loses the drain-voltage current of
the old short one. ``ota_swing`` at tt failed: the centre point
(differential target 0 V) found no DC solution and ngspice fell back to
a transient operating point at 0.359 V, so the bench's post script
rejected the run.

Attempt 3 is the result above. MR2 was widened to 5u, which restores
VCMI and let the centre point of ``ota_swing`` converge.

4. Open points
==============

The DC convergence of ``ota_swing`` at its centre point depended on a
small change of MR2 in attempt 2, so it may be fragile in other corners.

At ss_cold VCMI is 25 mV lower than before, and MR2 sits at the edge of
saturation there (0.22 V across it against 0.22 V of saturation voltage
in the operating-point deck).

The offset is met with little margin at 30 samples. A larger sample
count, or sinks longer than 24 um, would be needed to make it certain.

The common-mode loop now has more margin, because the long MC has a
third of the former gm. Settling, noise, the converter benches and the
corners other than tt and ss_cold were not run on this sizing.
