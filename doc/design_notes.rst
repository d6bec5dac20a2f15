.. ----------------------------------------------------------------
.. design_notes.rst : design failures with their cause and fix
.. ----------------------------------------------------------------

===================
pincyc design notes
===================

1. Failures met on the first cut
================================

Each note gives what failed, the cause found and the fix. Every figure
comes from the schematic netlists, none from the model or an extracted
layout. Unless a corner is named it is at tt. Notes 1.4, 1.5 and 1.7 to
1.10 come from single conversions of the ``pincyc.convert`` deck run by
hand, note 1.6 and 1.14 from the ``ota_loop`` bench and its scratch
variants, note 1.11 from ``ota_loop`` on a patched copy, and note 1.12
from the ``mdac_settle`` bench, all through ``signoff sim`` or ngspice
directly.

1.1 PSP models not found
------------------------

The first transistor runs stopped with unknown models. The kit's
``.spiceinit`` builds the OSDI paths from ``$PDK``, which was unset, so
no PSP model was loaded. Scratch runs now export ``PDK=ihp-sg13g2``. The
benches run through ``signoff``, which writes its own ``.spiceinit``.

1.2 Comparisons in ngspice control blocks
-----------------------------------------

In the comparator bench, ``<`` and ``>`` inside ``.control`` were read as
file redirections, so a test silently wrote a file and the figure kept
its old value. The bench uses ``lt`` and ``gt``.

1.3 Ladder taps disturbed by comparator kickback
------------------------------------------------

The strobe of the two StrongARM comparators kicks both of their input
pairs. The ladder taps have a source resistance of about 50 kohm, so the
reference pair saw a different kick from the signal pair and the
threshold moved. Each tap now carries a 1.9 pF cap_cmim, close to the
capacitance on the signal side, so the two pairs see about the same
kick. The tap still moves by 5.4 mV peak at ss_cold (bench
``comparator``), and it recovers before the register samples.

1.4 Convert bench too slow at reltol 1e-4
-----------------------------------------

One conversion (14 clocks) took 204 s of CPU at tt with ``reltol=1e-4``
and a 0.5 ns step limit. Raising the step limit to 10 ns halved the
time; KLU gave no gain, because the PSP device evaluations dominate.
The tolerances were then loosened further (``reltol=1e-3``). Residues
moved by no more than 16 uV in cycle 3, but runs stopped with "timestep
too small" at strobe edges, and the trapezoidal method gave a wrong
first decision for a 354 mV input. The benches keep gear with
``reltol=1e-4``, about 170 s of CPU per conversion at tt.

1.5 Reference node stops the simulator
--------------------------------------

Several conversions stopped at a strobe edge with "timestep too small,
trouble with node vrefp". The same deck ran through with ideal resistors
in place of the rppd ladder, so the kit's r3_cmc resistor model is
involved. A 1 pF pad capacitance on each reference pin did not cure it.
With ``rshunt=1e12``, which the configuration keeps, none of the sixteen
runs at tt stopped against two before, but four runs of the mismatch
samples still did. Tighter tolerances only moved the failures to other
edges. The command benches therefore repeat a run that stops
this way with a step limit of 7 ns and then 5 ns, and fail if the third
run stops too. Each repeat is written to the bench log.

1.6 Bias reference and OTA first cut
------------------------------------

The first bias and OTA cut missed in several places. Each was mended
in the schematic.

.. list-table:: OTA and bias failures
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - VCMI 0.258 V at tt
     - replica diode too wide (10u/2u)
     - 6.5u/2u
   * - VBPC 0.23 V, top cascode squeezed
     - 0.5u/8u diode deep in strong inversion
     - VBPC from a copy of the cascode and a 180 kohm rhigh
   * - DC gain 45 dB
     - NMOS gm/gds of only 20 to 40 at any length
     - gain-boosted NMOS cascodes (about 28 dB more)
   * - tail current 30 % low
     - a 22 um single finger has about 20 mV more threshold than the
       bias reference
     - two fingers
   * - folding sinks at the triode edge when hot
     - boost device too wide, folding node too low
     - 2u/2u boost device
   * - loop-gain bench gave nonsense
     - sign of the current ratio in the double-injection formula
     - sign mended, checked on a passive network

1.7 Output common mode collapses when the bias state changes
------------------------------------------------------------

In the first converter run the output common mode fell from 0.45 V to
0.18 V when the OTA went to full bias at the start of S, and the first
residue came out 30 % low. Turning a bias unit on pulls its source node
from ground to VDD, which kicked the floating CMFB node VCTRL by 50 mV
through the gates of the unit's top sources. Only unit 0 now has its top
sources on VCTRL, and the switched units take VBP.

1.8 Output common mode 50 mV low
--------------------------------

Two causes added up. At VCTRL = VBP the top sources gave 1.45 uA per
unit against the 1.95 uA that the sinks need, so unit 0 had to pull
VCTRL far down. They are now 11.6u/2u, which gives 1.87 uA at tt (0.38
uA short at full bias, 0.07 uA over at ff). The channel charge of the
1u CMFB switches on the CR and VCTRL side also shifted the transferred
voltage by about 25 mV each clock. They are now 0.3u/0.13u. The output
common mode now stays within 0.52 to 0.57 V through a conversion at tt.

1.9 CMFB starts far from its settled state
------------------------------------------

The operating point leaves the CMFB capacitors with an arbitrary charge,
and each clock removes only about a third of the error. The convert and
mdac_settle benches therefore hold P1 and P2 together for the first
30 ns, which puts VCM - VBP on the capacitors as in steady operation.
The startup bench does not do this. It holds the converter in reset for
twelve clocks after the supply ramp before it converts.

1.10 Comparator flipped by its own kickback
-------------------------------------------

A 276 mV input with the strobe at 150 ns came out as dk = 0. The
multiplexer leaves the comparator inputs at several kohm, and with only
wiring on them the strobe kicked the positive input down by 105 mV and
the negative one by 38 mV, which flipped the decision. Each comparator
input now carries a 123 fF cap_cmim, 246 fF per node with the two
comparators. The threshold of this comparator also moves with the
common mode of the signal against that of the taps, by about 0.8 mV per
mV on the schematic at tt, so it depends on the CMFB accuracy of note
1.8. This is still open for the corners.

1.11 First planted fault was not a catch
----------------------------------------

The first planted OTA fault put the CMFB output switches on the wrong
phase. In the static loop-gain bench this left the CR plates floating,
ngspice found no operating point, and a run that stops is no catch.
The planted fault is now a pair of PMOS cascodes drawn 6 um long instead
of 1 um, which the common-mode margin shows (27 degrees at tt).

1.12 First-cycle settling misses at tt
--------------------------------------

Attempt 1: with the first cut (unity-gain frequency 15.6 MHz with the
16-unit load), ``mdac_settle`` gives 0.49 LSB at tt against 0.25 LSB,
with the two comparators' input capacitors on the multiplexer. The
residue at full scale reaches 0.4981 V at 1.2 MHz against 0.4991 V with
a clock eight times slower. The row stays pending.

1.13 Common-mode loop has no pin to break at
--------------------------------------------

The CMFB sense capacitors sit inside the OTA, so the common-mode loop
closes without passing a pin and the loop-gain bench cannot break it
from outside. The OTA carries a 0 V source between the sense node VCS
and the gate node VCTRL, marked as a short for LVS, and ``ota_loop``
injects there. The extracted netlist will not hold that source, so the
layout must keep VCS and VCTRL as two labelled pieces joined at one
point.

1.14 Open at ss_cold
--------------------

The OTA loop-gain runs at ss_cold found an output swing of only 0.32 to
0.77 V per side with 70 dB of gain at 0.55 V only, against 0.27 to
0.83 V, and 66 mV of tail headroom against 0.2 V, mainly because VCMI
rises to 0.36 V when cold. The convert bench at ss_cold gives 57 LSB.
These are open for the corner step. A single folded-cascode stage is
unlikely to reach the swing budget at 1.08 V in this kit, so a second
stage or a VCMI generator that does not rise when cold is the likely
fix.

2. Failures met while closing the corners
=========================================

Every figure in this section comes from the schematic netlists. Figures
named after a bench come from ``signoff sim`` on that bench. The others
come from single ngspice decks run by hand on the same netlists (the
operating-point decks, the one-conversion profile and the common-mode
transients), and they say so.

2.1 First-cut OTA swing at ss_cold
----------------------------------

A DC sweep of the first-cut OTA at ss_cold (1.08 V, -40 C), by hand,
found 70 dB of differential gain only from 0.528 to 0.561 V per side
(70.2 dB at the centre), against 0.27 to 0.83 V. The gain-boosted NMOS
cascodes hold the folding nodes one threshold up, and the single stage
has no headroom left for the swing. This sweep decided the second stage.
The OTA is now a PMOS-input folded cascode followed by a common-source
stage with Miller compensation. Bench ``ota_swing`` shows 70 dB from
0.065 to 0.979 V at tt and from 0.055 to 0.988 V at ss_cold, 0.130 to
0.924 V at ss_hot and 0.038 to 1.003 V at ff_cold (first two-stage sizes).

2.2 NMOS second stage put the cascode in triode when hot
--------------------------------------------------------

The first two-stage cut used NMOS common-source devices, so the first
stage's output sat one NMOS VGS above ground. At ss_hot that is 0.234 V,
and the NMOS cascode below it had 17 mV across it. The gain at the
centre fell to 51 dB at ss_hot and 63 dB at tt (AC at the operating
point, by hand). The second stage is now PMOS, so the first stage's
output sits one VSG below VDD and tracks the PMOS cascodes at every
corner.

2.3 Common-mode feedback through two stages
-------------------------------------------

With the inverting second stage, a CMFB acting on the first stage's top
sources or sinks becomes positive feedback. VCTRL now drives the NMOS
devices MCk, whose current sets the top sources through the diodes MDk.
That adds the missing inversion. The first stage always runs all four
units, so the CMFB keeps the same authority in every bias state (R9).

2.4 Quarter bias settled slowly with a Miller OTA
-------------------------------------------------

The Miller loop's bandwidth follows the first stage's gm over Cc, not the
load, so switching the first stage down with the set made the unit set
settle far too slowly: ``mdac_settle`` at tt gave an amplify error of
15.9 LSB per cycle for the unit set at quarter bias. Only the second
stage follows BS1 and BS0 now. After the change every set was within
0.21 LSB at tt. The stretch row ota_current_ratio is missed as a result
(0.62 at tt, bench ``convert``).

2.5 Output common mode set by the first stage's balance
-------------------------------------------------------

The switched-capacitor CMFB turns every millivolt that VCTRL must move
into a millivolt of output common mode. With 0.5 uA in each cascode
branch the first stage was 43 % out of balance at tt (tail 14 % high,
sinks 14 % low), and the output common mode sat 28 mV low (operating
point, by hand). The cascode branch now carries as much as the pair, the
tail and MC were resized, and the balanced output common mode is -10,
-7, -5 and -12 mV from VCM at tt, ss_cold, ss_hot and ff_cold
(operating point, by hand).

2.6 Common-mode loop rang at 8 MHz
----------------------------------

One conversion at tt (by hand) showed the output common mode ringing by
0.2 V at about 8 MHz. The common-mode path has a pole at VTOP, where
twelve 4u/2u gates load the diodes, close to the loop's crossover.
Driving the second-stage loads from VCTRL as well made the loop stable
but put about 1 pF of gate on VCTRL against 146 fF of sense
capacitance, and the output common mode then wandered by 35 mV between
phases. CCM, a capacitor from VCTRL to ground, lowers the loop's
crossover below the VTOP pole instead. At 600 fF ``ota_loop`` gave a
common-mode margin of 33 degrees in the unit set at quarter bias (tt).
At 1.35 pF it gives 52 degrees at tt and 53 degrees at ss_cold.

2.7 A positive common-mode loop inside the break
------------------------------------------------

The common-mode return ratio at the VCS-VCTRL break is negative below
about 1 MHz (-105 to -440 at 1 kHz, ``ota_loop`` at tt). A second
common-mode loop closes inside the break: the output common mode moves
the summing nodes through B, the pair's tail current follows its input
common mode, and the two inverting stages make that loop positive. The
system with the break open then has a right-half-plane pole, and the
closed loop is stable when the return ratio's phase turns up from 180
degrees and encircles -1 once. ``pincyc.loop`` takes the margin as the
angle between the gain at its last unity crossing and -1 in that case.
The converter transients settle, so the reading agrees with the
circuit.

2.8 Operating point of the loop bench
-------------------------------------

With the two-stage OTA the ten-case loop deck found no operating point:
Newton, gmin stepping and source stepping all failed at tt. The deck
now solves one bias cell and one OTA at 130 C, sweeps it down to the
corner's temperature, and uses its node voltages as node sets for the
ten cases, which then converge by Newton in about a minute of CPU.

2.9 Hold phase margin of the largest set
----------------------------------------

With Cc at 0.39 pF the full set in hold (B alone in feedback, so the
feedback factor is near one, and A loading the output) had 38 to 43
degrees at ss_cold, ss_hot and ff_cold (``ota_loop``). Cc is now
0.73 pF and the second stage carries 3.5 uA a unit: 64.8 degrees at tt
and 65.0 at ss_cold. The unit set at quarter bias now settles more
slowly (``mdac_settle`` at tt, 4.1 LSB of amplify error a cycle for the
unit set, referred to that cycle's input, against 0.07 LSB before).

2.10 First conversion waited for the CMFB
-----------------------------------------

The bench preset (P1 and P2 together for 30 ns) could not set the CMFB
charge, because the OTA outputs overrode the small preset switches. The
output common mode started 49 mV off and took three clocks to come
within 10 mV (one conversion by hand). The converter benches now solve
the OTA's balanced CMFB point at the corner in a small operating-point
deck and start the transient from it (``.ic`` on VCS and the outputs).
``convert`` at tt then gives an output common mode within 9.5 mV of VCM
at every hold and amplify phase.

2.11 CPU time of a conversion
-----------------------------

A profile of one conversion at tt (``rusage all``, by hand, first two-stage
sizes, 14 clocks) gave 72 s: 64.7 s of device load, 22,191 iterations
over 6,067 time points, 1,075 of them rejected. The same deck with
``reltol=3e-4`` took 50 s against 63 s for 1e-4 in a repeat run, with
the same eleven decisions and residues within 0.003 LSB referred to the
input. With ``reltol=1e-3`` a decision changed, so that was not taken.
The run now also stops 10 ns after the last decision is read and starts
with one reset clock, 11.9 clocks in all. ``convert`` at tt then took
958 s of CPU for its sixteen conversions with three other benches
running beside it.

With the sizes of attempt 3 of note 2.14, one whole ``signoff run`` of the
configuration (three benches side by side, two conversions each) gave
744 s of CPU at tt, 724 s at ss_cold, 669 s at ss_hot and 819 s at
ff_cold, and 788 to 899 s for each mismatch sample. The whole run took
8,841 s of CPU and 33 minutes on 8 cores, with ``make crossings``
running beside it for the first 18 minutes.

With the extracted OTA and capacitor array and the sizes of notes 2.14
and 2.17, the whole run of ``.ci/run`` on 8 cores gave 1,009 s at tt,
949 s at ss_cold, 917 s at ss_hot and 1,198 s at ff_cold, and 1,051 to
1,147 s per mismatch sample, over the budget of 1,000 s. ``startup``
took 144 to 169 s a corner. CI as a whole took 12,123 s of CPU and 29
minutes, against 10,000 s. Both budgets stand open.

A profile of one conversion (``rusage all`` on the deck of the first
input, by hand, with the extracted OTA and capacitor array) gave at
ss_cold 62 s of CPU, 20,317 iterations over 5,074 time points with 903
rejected, and 62 s of its 73 s analysis in device load; at ff_cold 71 s
of CPU, 22,574 iterations over 5,568 time points with 1,077 rejected,
and 74 s of 86 s in device load. Device evaluation still dominates at
both corners, so fewer transistor-level gates in phase_gen, not looser
tolerances, are what will keep the budget once it joins.

2.12 OTA offset
---------------

Attempt 1 was the first cut: 9 LSB worst code over five samples in
``convert``. Attempt 2, the first two-stage sizing, gave an input offset
sigma of 2.84 mV over 30 samples in ``ota_offset`` at tt, against
0.6 mV. The pair (24u/2u) contributes about 0.45 mV. The sinks and top
sources ran in weak inversion near the pair's current density, so their
gm exceeded the pair's and their threshold mismatch reached the input
almost undivided.

Attempt 3 runs them in strong inversion at long length: sinks 2.8u/24u,
top sources and their diodes 4u/6u, and every NMOS on VBN or VCTRL
(MCk, the second-stage loads, the VBN reference MN7 and the VCMI
replica's sink MR2) at 24 um, so the mirrors keep tracking. The sinks
need about 0.26 V, so MN9 grew to 0.5u/18u and the folding node sits at
0.39 V at tt and 0.30 V at ss_cold. The PMOS cascodes grew to 16u/1u to
leave the top sources room. ``ota_offset`` at tt gives 0.549 mV over 30
samples, against a hand estimate of 0.67 mV (pair 0.45, sinks 0.37, top
sources 0.32), so the margin is small. Two intermediate sizings failed:
short devices at the old lengths drew extra current from their drain
voltage (top sources 14 mV inside triode at tt), and MR2 at 4.3u/24u
raised VCMI to 0.514 V at tt, where the centre point of ``ota_swing``
found no DC solution. With the long MCk the common-mode loop has a third
of its former gain, and ``ota_loop`` gives 66.1 degrees at tt and 64.9
at ss_cold (pm_deg 63.2 and 63.3).

Attempt 3 was not taken. In ``convert`` at tt, and in one conversion by
hand, its output common mode ran to ground and then to VDD within the
first microseconds. The positive common-mode loop of note 2.7 grew with
the first stage's gain (97 dB at the centre against 79 dB) while the
long MCk cut the CMFB's gain to a third, so the positive loop won. The
OTA is back at the attempt-2 sizes, and the offset row stays open. A
cascoded tail, which takes the pair's input common mode out of the
positive loop, was not tried.

2.13 CMFB refresh switch off at ss_cold
---------------------------------------

``convert`` at ss_cold (attempt 2 sizing) gave every code within 1 LSB,
but the output common mode climbed by up to 116 mV over a full-scale
conversion while a small input stayed within 26 mV. The P1 switch that
returns CR's output plate to VCM was a lone 0.3u/0.13u NMOS, which is
off at 0.55 V with the slow threshold at -40 C, so CR kept the previous
output level and its refresh followed the signal. Both CR plates now
meet VCM through transmission gates of 1u/0.5u, like the output side.

2.14 First-cycle settling at ss_hot
-----------------------------------

Attempt 1 is note 1.12. Attempt 2, the two-stage OTA of note 2.4 with
the CMFB gates of note 2.13, met the row at tt (0.0108 LSB), ss_cold
(0.0068) and ff_cold (0.0023), and missed it at ss_hot with 0.2545 LSB
against 0.25 (``signoff run`` of the whole configuration, schematic).
The input pair runs in weak inversion, so its gm falls with the thermal
voltage at 125 C, and the wcs Miller capacitors are 10% larger: the
first residue settles with about 1.5 times the time constant of tt.

Attempt 3 widens the tail units from 5.6u to 6.3u (pair 4.5 uA at tt
against 4.0 uA) and, to keep the second pole ahead of the faster first
stage, the second-stage units from 11u to 12.4u and their loads from
8.4u to 9.4u (6.1 uA a side and unit at tt against 5.2 uA).
``mdac_settle`` then gives 0.1295 LSB at ss_hot and 0.0073 LSB at tt,
and ``ota_loop`` gives pm_deg 64.19 and cm_pm_deg 49.08 at ff_cold
(63.63 and 47.34 before) and 65.87 and 57.6 at ss_hot (``signoff sim``
at each corner, schematic).

Once the OTA and the capacitor array were drawn and every bench of the
configuration simulated their extractions, the whole run gave 0.2908 LSB
at ss_hot again, and 0.0028 to 0.0162 LSB at the other corners. The
extracted OTA adds 39 to 42 fF on each second-stage gate and 56 fF on
each output, and the capacitor array 1.6 pF of wiring over its plates.
Attempt 4 widens the tail units to 7.6u (5.4 uA for the pair at tt) and
the second stage to 15u over 11.3u loads (7.8 uA a side and unit at
tt), in the schematic and the layout alike. With the extracted OTA and
capacitor array, ``mdac_settle`` gives 0.1045 LSB at ss_hot and 0.0079
LSB at tt (``signoff sim`` at each corner), and ``signoff run
signoff/ota.toml`` gives pm_deg 65.28 at tt, 63.78 at ss_cold, 65.10 at
ss_hot and 64.81 at ff_cold.

2.15 Codes under mismatch
-------------------------

The OTA's input offset shifts every code. By hand analysis of the
four-capacitor stage, an offset Vos at the summing nodes adds 2 Vos to
the first residue and Vos to each later one, so the code moves by about
1.5 Vos referred to the input, while comparator offsets are absorbed by
the redundancy.

Attempt 1 was the first cut, with 9 LSB worst over the five samples of
``codes_mismatch``. Attempt 2, the two-stage OTA, gave 6 LSB worst
(sample 4), with code offsets of -0.19, 1.50, 2.38, -5.00 and -2.19 LSB
over samples 1 to 5 (``signoff run`` of the whole configuration,
schematic, attempt-2 settling sizes). With the settling sizes of note
2.14 the same run gives 6 LSB, and code offsets of -0.13, 1.44, 2.19,
-4.69 and -2.13 LSB, with an OTA offset sigma of 2.63 mV in
``ota_offset``. Attempt 3 was the strong-inversion sizing of note 2.12,
which brought the offset sigma to 0.55 mV but was not taken because the
output common mode ran away in ``convert`` at tt, so its mismatch run
was not completed. The row stays open at 6 LSB. Offset sampling of the
OTA, or a cascoded tail that lets the strong-inversion mirrors keep the
common-mode loop, is the next step and has not been tried.

2.16 Mismatch samples stopped the simulator
-------------------------------------------

With the extracted OTA and capacitor array, conversion 16 of mismatch
sample 4 stopped at 6.817 us with "timestep too small" at node vrefp
under each of the step limits 10n, 7n and 5n, so ``convert`` failed and
``codes_mismatch`` had no figure for that sample. By hand the same deck
stopped at the same instant with 8n and 3n as well, and finished with
4n (83 s of CPU). The ladder of step limits that the converter benches
try in turn now ends with 4n. In the next whole run (``.ci/run``, with
the sizes of notes 2.14 and 2.17) conversion 16 of mismatch sample 2
stopped at 0.9836 us, at the strobe of cycle 2, under every limit from
10n down to 4n, and by hand also under 8n, 6n, 4.5n, 3n and 2n, and
under maxord=2, gmin=1e-11, abstol=1e-11 and trtol=1. It ran through
with the charge tolerance tightened to chgtol=1e-15 (94 s of CPU), so
that is now the last attempt of the ladder. In the following
``.ci/run`` that conversion ran through on it, and sample 2 gave every
code within 1 LSB. The cause at those instants
was not found.

2.17 Output common mode after the wider tail
--------------------------------------------

With the sizes of attempt 4 of note 2.14, the whole run gave an output
common mode 33.37 mV from VCM at ss_hot against 30 mV (19.47 mV at the
best corner). The wider tail leaves the top sources less current to
carry (1.05 uA a unit at tt, where a 3u MC at VCTRL = VBN would draw
about 1.2 uA by its width against the 4.2u sinks), so the switched-capacitor CMFB had to settle VCTRL below VBN, and
the output common mode follows VCTRL - VBN. ``ota_offset``, whose servo
holds VCTRL at VBN + VOCM - VCM, showed it at DC as -13 to -19 mV at
every corner. MC is now 2.4u/2u (3u before), in the schematic and the
layout, which moves that DC figure to -7.3 mV at ff_cold, -3.5 at tt,
-0.7 at ss_cold and +3.7 at ss_hot (2.6u gave -3.2 to -11.3 mV).
``convert`` at ss_hot then gives 22.87 mV, ``mdac_settle`` at ss_hot
0.1245 LSB, and ``ota_loop`` pm_deg 64.82 and cm_pm_deg 51.48 at
ff_cold (``signoff sim`` at each corner, extracted OTA and capacitor
array).

Mismatch moves the same balance. In the whole run of ``.ci/run`` three
of the five mismatch samples at tt held the output common mode 66.7 to
67.1 mV from VCM, against 7.3 mV in a fourth and 8.3 mV without
mismatch. That sits outside the 30 mV budget, which the row
``output_cm`` judges at the corners only, and stands open.

3. Failures met while drawing
=============================

The figures of note 3.1 come from ``signoff run signoff/ota.toml``
(DRC, LVS, extraction and ``ota_loop`` with the extracted OTA and
capacitor array, the other cells of the bench still schematic). Notes
3.2 to 3.9 come from ``signoff run signoff/mdac.toml --only drc,lvs,pex``
while the MDAC top cell was drawn, and from ``signoff sim`` and ngspice
runs by hand on the flat extraction of the drawn MDAC, as each says.

3.1 Metal1 spacing at the CMFB switches
---------------------------------------

The first drawing of the OTA (``layout/ota.tcl``) had 8 hits of M1.b in
the kit's DRC deck, all at the 0.3 um wide CMFB switches. Their source
and drain stubs were placed a fixed 0.2 um above the bottom of the
diffusion strip, which on a 0.3 um device put them at the top edge of
the strip, below the gate's Metal1, where the hits were. The stubs are
now kept within the strip of every device, and the OTA and the
capacitor array have no DRC error and match their schematics in LVS
(79 devices and 41 nets in the OTA, shorted dummies dropped). With the
sizes of attempt 3 of note 2.14 the OTA covered 15,967 um2, and pm_deg
with the extracted OTA and capacitor array was 64.68 at tt, 63.37 at
ss_cold, 64.77 at ss_hot and 64.06 at ff_cold, against 64.2 to 65.9
from the schematic. With the final sizes (notes 2.14 and 2.17) the
``.ci/run`` run of ``signoff/ota.toml`` gives 16,335 um2 and 560 fF of
extracted wiring, of which 40 to 43 fF sit on each second-stage gate
(XP, XN) and 58 to 59 fF on each output, and pm_deg 65.27 at tt, 63.68
at ss_cold, 65.09 at ss_hot and 64.82 at ff_cold.

3.2 Pin stack shorted to an OTA column
--------------------------------------

The MDAC top cell (``layout/mdac.tcl``) reaches each OTA pin with a via
stack up to Metal5. The first stack on P1B sat on the left end of the
pin's Metal2 track, and its Metal3 pad overlapped the Metal3 column of
the CMFB plates 0.24 um away, so LVS found P1B merged with xota/rtp and
xota/rtn. The stack now stands 0.65 um along the track, midway between
two columns, and DRC and LVS of the MDAC pass.

3.3 Array ground dropped over the OTA
-------------------------------------

The OTA was first placed east of the array's overhang, which cost about
40 um of summing-node and output wiring. Under the overhang, the Metal5
drop from the array's east VSS pin crossed the OTA's escape of VBN, and
LVS found the ports VSS and VBN shorted. The array's ground now drops
from its west pin only. The dummy ring joins both pins inside the array.

3.4 Leaves written again by the top cell
----------------------------------------

The first top-cell script ended with ``writeall force`` like the leaf
scripts, which writes every generated device of the leaves again. After
a second run in the same folder, DRC found 40 gate and contact errors
(Gat.a, Gat.a1, Gat.a2 and Cnt.c) in the OTA's devices, which the first
run had not shown. The top cell now saves only itself, and the errors
did not come back.

3.5 Simulation time with the extracted MDAC
-------------------------------------------

The flat extraction of the drawn MDAC holds 5,903 coupling and 171
grounded wiring capacitors, 5.87 pF in all, against 1.6 pF in the array
and 0.56 pF in the OTA before. ``startup`` at tt took 333 s of CPU with
it (``signoff sim``), against 144 to 169 s before. ``rusage all`` on the
same deck by hand gave 332 s of analysis, of which 172 s were device
load and 142 s matrix factoring, so the coupling capacitors made the
matrix much denser. Lumping every coupling capacitor under 1 fF to
ground cut the run to 196 s but moved both codes of the run (790 to
792 and 189 to 193 against ideal codes of 790 and 190), so the summing
side does see those small couplings, and no capacitor is dropped or
moved. ngspice's KLU solver (``.option klu``) gives the same decisions
in 195 s, with 32 s of factoring, and ``mdac_settle`` at ss_hot gives
the same figures to 0.0001 LSB with it (0.2453 LSB, in 223 s of wall
time against 421 s). Both configurations that run the converter benches
now set it. In the next whole run the servoed operating points of
``ota_swing`` failed under KLU at every corner ("timestep too small"
in the operating point), and they converge with Sparse 1.3, so that
deck selects Sparse 1.3 itself. At tt and ss_hot it then gives the same
swing as before the change (``signoff sim``).

The next whole run of ``.ci/run`` found every operating point of
``ota_swing`` and gave its figures at every corner, at ss_hot the same
as ``signoff sim`` above (0.191 to 0.903 V). It ran on
another machine of 8 cores, and every CPU time rose with it: convert
took 2,163 to 2,849 s a corner, ``startup`` 345 to 409 s, and the whole
of ``.ci/run`` 30,900 s of CPU in 77 minutes, with every code and
figure as before. A second whole run on that machine took 27,087 s of
CPU in 69 minutes, convert 1,858 to 2,453 s a corner, with the same
figures. ``startup`` at tt, run alone by ``signoff sim`` on
that machine while idle, took 310 s against 170 to 190 s a corner in
the CI run before, so the machine itself is 1.6 to 1.8 times slower, and
running the benches side by side adds about a quarter. On 2 cores this
CI would run for about four hours, past its cut at 120 minutes. Both
CPU budgets stay open.

3.6 Clock escapes beside the common-mode loop
---------------------------------------------

The first top cell joined VCTRL to VCS with a Metal5 run beside the
escapes of P1B (0.64 um away) and P2 (1.4 um) for about 80 um. The
extraction put 18.4 fF from P1B and 4.9 fF from P2 on the CMFB node,
which floats between refreshes. Both are high in phase 2, so the
output common mode stepped by about 190 mV between the phases
(``convert`` at tt, cm_error_mv 194.5 against 30). VCTRL now crosses
the escapes on TopMetal1 and rises in a Metal5 column of its own, 5 um
from the nearest escape. The clock coupling left on the node is 1.3 fF
from BS1, which changes only between sets.

3.7 Summing-node columns beside control columns
-----------------------------------------------

The same extraction put 10.6 fF from each of ASUM2 and ACMI2 on SUMN,
and 6.5 and 5.8 fF from BHLD0_B and AOUT2_B on SUMP, where the switch
bank's Metal3 columns ran side by side over its whole height. The
summing-node columns now keep 3 um from every other column, and the
largest control coupling on either summing node is 2.8 fF (ACMI4).

3.8 Shared controls on one half of the switch bank
--------------------------------------------------

Each shared net had one Metal3 column, and the router put every
bottom-plate control column east of the centre line, past the N-side
plates only. The N-side B plates and SUMN took 1.1 to 2.2 fF from each
of ACMI, ASUM, BCMI and BSUM against 0.1 to 0.4 fF on the P side.
``convert`` at tt gave codes up to 4 LSB low (code_offset_lsb -2.56)
and an output common mode 66.7 mV from VCM where a full-scale residue
ran into the swing. In a three-clock run of the 13.7 mV input by hand,
the first residue came out 7.9 mV below 2 vin, and on target with every
coupling to a control net lumped to ground. Every shared net that
reaches both halves is now drawn as two mirrored columns joined by a
Metal4 strap in a field at the south of the bank. The control couplings
then differ between the sides by 0.44 fF at most (BHLD3), 23.0 fF
against 20.9 fF in all, and the first residue of the same run is within
0.4 mV of 2 vin. ``convert`` at tt gives every code within 2 LSB (code
offset +0.81 LSB) and 15.4 mV of common-mode error. The bank grew from
28,848 to 44,288 um2.

3.9 Static errors under the fixed decisions of mdac_settle
----------------------------------------------------------

``mdac_settle`` drives fixed decisions, so a static error at the
summing nodes doubles every cycle, like a settling error. On the
extracted MDAC at ff_cold the settled run's hold phases add 1.8 mV to
the first residue and about 10 mV for the 2-unit and 1-unit sets when
the output is positive, and the output of conversion 1 reached 0.54 V
at cycle 8, past the 0.53 V the bench allows, so the bench stopped with
no figure. An output past that limit now ends the measured cycles of
its conversion: the later cycles are left out of the per-set figures,
counted in ``outside_range``, and marked in the bench's table, while
the row's own first cycle must still lie inside. ``mdac_settle`` at
ff_cold then gives error_lsb 0.0074 with cycles 8 to 10 of conversion 1
left out. The row's cycle is not affected.

3.10 Output common mode at ss_hot with the extracted MDAC
---------------------------------------------------------

With the layout of note 3.8, ``convert`` gave an output common mode
33.2 mV from VCM at ss_hot against 30 mV, with a mean of +8.1 mV over
the sampling instants, and 15.4, 11.7 and 17.3 mV at tt, ss_cold and
ff_cold (means +0.6, +1.3 and -1.7 mV). The spread from phase to phase
is wider than on the schematic, and the mean at ss_hot follows the
CMFB's DC balance of note 2.17. MC is now 2.6u/2u (2.4u before), in
the schematic and the layout, to move every corner down by about 7 mV.
``convert`` then gives 16.7 mV at tt, 15.8 mV at ss_cold, 28.4 mV at
ss_hot and 21.9 mV at ff_cold, with every code within 2 LSB at each
corner (``signoff sim`` at each corner).

In ``make crossings`` on the same layout, ``convert`` at ff, 1.08 V,
125 C with bcs passives gives 31.6 mV against 30 mV (mean +6.7 mV over
the sampling instants), while ss_hot now sits at -28.4 mV (mean 0). A
wider MC would lower the first and raise the second, so MC stays at
2.6u, and that crossing case stands open in ``signoff/pending``. The
spread from phase to phase, about 55 mV peak to peak at both hot
corners against 26 mV at tt, is what must come down. Its cause is not
yet found.


4. Failures met while building the model
========================================

The figures of this section come from ``signoff sim signoff/pincyc.toml
model --corner tt`` (the model bench, on the flat extraction of the
drawn MDAC and the schematics of bias, ladder and comparators) unless a
note says otherwise. Noise figures are .noise estimates.

4.1 Stage fits from the fixed decisions of mdac_settle
-------------------------------------------------------

The first stage fits took the two conversions of ``mdac_settle``. From
cycle 2 on, their residues sit at +/-1/6 V with d = +/-1, so the held
residue and the decision are proportional and slope and DAC step of a
set cannot be told apart. The model bench now drives its own four
conversions, which walk the residue round 0.1, 0.2, 0.4 and 0.3 V with
d = 0, 0, +1, +1, one of them two cycles later than the other, and their
mirror images. Every set then sees both decisions at two levels and both
signs. The fitted stages reproduce the 1.2 MHz outputs within 0.05 mV
for the 16- to 2-unit sets and 1.1 mV for the unit set (cycles 5 to 10),
which is under 0.1 LSB referred to the input. The settled run is made at
a clock 2 times slower, where the unit set at quarter bias keeps less
than 0.01% of its step.

4.2 Hold noise counted with the gain of the residue
---------------------------------------------------

The first model added the noise of A's sample in the hold phase to the
held residue, which the next cycle amplifies by 1 + A/B. That noise is
on A only and reaches the residue with a gain of A/B, so it was counted
twice in power. With the fix, SNDR at tt on the nominal capacitors rose
from 56.5 to 57.5 dB. The charge that a piece of B freezes is now the
noise across B in the amplify configuration, since the piece leaves at
the end of its last amplify phase, not in hold.

4.3 DNL and SNDR after trim (attempt 1)
---------------------------------------

At tt (model bench, model with parameters from the flat MDAC
extraction), 200 draws give dnl_yield 0.80 against 0.95, an SNDR of 56.67 dB
at the 5th percentile against 57 dB, and |INL| of 1.36 LSB at the 95th
percentile (stretch row). The .noise estimates put 437 uV at the output
of the first amplify phase and 316 uV on A's sample in the following
hold (16- and 8-unit sets), about 300 uV referred to the input against
the 210 uV budget. Most of it comes from the OTA's folding sinks and top
current sources, about 2.8 times the input pair's noise power. The
noise limits both rows. The trim procedure reads codes that carry about
0.4 LSB rms of noise, so its 16 pairs a cycle leave the words about
0.15 LSB apart from run to run, and a word 0.25 LSB off adds 0.25 LSB of
DNL at the major transitions. Without noise the nominal model reaches
60.4 dB. The next attempt must lower the OTA's noise: longer and
narrower folding sinks and top sources, or more current in the pair
relative to them.

4.4 Routing of the sequencer
----------------------------

The flow bench runs the kit's stock OpenROAD flow on ``pincyc_seq``
(about 1,050 cells). With the track pitches of the flow's closing
settings, placement at 35% and 25% utilisation left one to five Metal2
and Metal3 spacing violations near the die edge (P2 against VDD), which
detailed routing did not clear. At 30% utilisation and a placement
density of 0.45 it routes with no violation (``signoff sim``, flow:
route_violations 0, setup slack 8.263 ns, hold slack 0.108 ns at the
fast corner with the 5% derate, 558 s of CPU). A change to the logic
may bring the violations back.

OpenSTA infers a clock-gating check only where a gated clock reaches a
register's clock pin, so the phase gates that drive output ports got
none on the bare netlist. The sign-off timing of the flow bench puts a
register clock pin on each of the 48 phase-gated outputs of the routed
netlist, which gives 49 gating checks. Whether every phase gate is
among them has not been shown: a phase that enters a complex cell
(an a21o, for example) deep in its logic would not be inferred. The
flow's own timing repair never sees these checks.

4.5 Phase generator against the bench schedule
----------------------------------------------

The figures of this note come from ``signoff sim`` of the ``phase_gen``
bench at tt, ss_cold, ss_hot and ff_cold, on the schematic. The phases
of ``phase_gen`` follow the CLK edges, so P1 rises about
20 ns after CLK rises and falls about 5 ns after CLK falls, where the
bench schedule holds P1 5 ns inside each CLK edge. P1E falls 0.3 ns
after the fall of CLK. The DAC selects are gated by P2, which rises
about 20 ns after the decision register clocks, so this order is kept.
STROBE is reset by P2E rather than by CLKB, so it falls 19 to 27 ns
after the fall of CLK, once the register has taken the comparators'
outputs; with a CLKB reset it fell only 2 ns after the register's
clock at ff_cold. The cell has not yet been simulated inside the
converter.

4.6 Trim words on the transistors
---------------------------------

``make trim-transistors`` ran the procedure on the transistors at tt
(the flat MDAC extraction with schematic bias, ladder, comparators and
``dac_ctrl``; 64 conversions, 7,480 s of CPU, record in ``doc/trim_transistors.txt``)
and found trim1 = 0 and trim2 = +3, where the typical model gave -10
and -2. The model's search runs with its seeded noise, about 0.4 LSB rms
in each code, and from run to run its words scatter by about 6 steps of
1/16 LSB (design notes 4.3); the transistor benches have no noise. The
remaining difference, about 0.3 LSB on each weight, is not explained
yet. The transistor rows use the typical model's words as the
specification asks, and with them every code at tt lies within 1 LSB.

4.7 Trim inputs on a regular grid
---------------------------------

The first trim procedure placed its inputs 8 mV apart around each
transition, the same offsets for both transitions. On models with only
a ratio error in cycle 1 or 2 and no noise, the words came out up to 6
steps of 1/16 LSB from the weight error, because the rounding of the
code and the quantisation of the last cycle fell at nearly the same
place in every pair. The inputs now step by 8 1/8 LSB and the two
transitions sit a further 1/16 LSB apart, so the sixteen pairs of a
cycle cover every sixteenth of an LSB. ``tests/test_trim.py`` holds the
words within 6 and 3 steps of the expected ones and the trimmed DNL
under 0.4 LSB.

4.8 Planted model fault not judged
----------------------------------

The first whole CI run with the model (``.ci/run`` on a clean clone of
the landing's fourth commit) failed in the faults check: the planted
fault ``mdac_missing_unit`` aims at ``model_dnl``, which already fails
without the fault, so signoff cannot tell whether the fault is caught.
The fault stands in ``signoff/pending`` until model_dnl is met. On a
patched copy the model bench at tt gave dnl_yield 0.000 against 0.80
without the fault, and LVS of the MDAC still matched. ``make
trim-words`` had a similar slip: ``signoff sim`` exits non-zero when a
row is missed, which stopped the target before it copied the setting,
so the target now checks for the written setting instead of the exit
status.

4.9 Noise counted twice in every cycle (attempt 2)
--------------------------------------------------

Attempt 1 added the OTA's output noise at the end of every amplify phase
and then the noise across B again where a piece of B left, about 334 uV
referred to the input (design review, section "Review of the corners,
the drawn MDAC, the model and the logic", R20). Neither voltage is held by a capacitor that
leaves. What a cycle keeps is the charge frozen on the summing node when
A and the leaving pieces of B open, and the noise of A's own sample of
the output in the hold before it. The summing node's whole charge is
fixed from S on, so the charge that stays is the negative of the charge
that A and the leaving pieces take away. The noise deck now reads that
charge from their plate voltages in each amplify case, divided by the B
that stays, and the voltage across A in each hold case, and the model
adds each term once. A first probe read the voltage across the B that
stays instead. It carries the summing node's own parasitic charge, gave
273 to 710 uV per set and 215 uV at the input, and was dropped.

With kT/C terms alone (32 units a side sampled in S, then in cycle k the
B of the next set and the A of its own set, divided by 2^k) the model
gives 108 uV at the input at 300 K, the hand figure of these
capacitors. The .noise estimates per set at tt are given in the next
table (model bench at tt, ``make trim-words`` run of note 4.13).

====  ===========  ===========
set   kept (uV)    hold (uV)
====  ===========  ===========
16    136.8        315.7
8     206.5        362.0
4     329.8        444.6
2     525.8        542.2
1     284.4        716.8
====  ===========  ===========

With 56.9 uV sampled in S, this is 163 uV referred to the input at tt and
178 uV at ss_hot, against the 210 uV budget. These are .noise estimates.

4.10 Histogram ramp cut at full scale
-------------------------------------

The DNL ramp stopped exactly at +/-0.5 V, so codes 1 and 1022 were cut
short and counted as inner codes. The ramp now runs 8 LSB past full scale
on both sides, as a tester's histogram does. The end codes take the
overrange and are left out, and a code that is never hit is reported as
missing and counts as a DNL of -1 LSB. A rule in the adder alone cannot
restore the range, because with negative words only the all -1 pattern
reaches below code 1, so code 1 stays short by 0.25 LSB for every 4 steps
of the word sum and code 0 goes missing at a sum of -16 or less.

4.11 First two weights long by design
-------------------------------------

A ratio A/B = 1 + e of a set moves its DAC step by e Vref. Cycle 2's
weight then moves by 128 e LSB, which is 2048 e steps of 1/16 LSB, and
cycle 1's by 256 e1 + 128 e2, or 4096 e1 + 2048 e2 steps, since cycle 1
is weighed by the back end of cycle 2. The words of attempt 1 were -10
and -2. The spread they must cover is the following.

- Mismatch. A unit is 7 x 7 um (74.6 fF with the kit's 1.5 fF/um2 and
  40 aF/um), so sigma(dC/C) is 0.143%. A/B of the 8-unit set over both
  sides (16 A and 16 B units) has a sigma of 0.051%, 1.0 step of trim2.
  Cycle 1's weight, with the pieces that the two sets share, has 0.057%,
  2.3 steps of trim1. Three sigma is 3 and 7 steps.
- The search. It reads codes with 163 uV of noise at the input, which
  moves the words by about 1 step rms.
- Corners. The trim is made at 27 C and 1.2 V on each corner's process.
  The typical words came out at +28 and +11 at tt and +29 and +11 on the
  ss process (model bench at tt and ss_hot, note 4.13).

A margin of 10 steps on trim2 and about 30 on trim1 covers this. The
units of A's piece 1 (cycles 1 and 2) are drawn 7.07 um long, +0.99%,
and those of A's piece 0 (cycle 1 only) 7.04 um, +0.57%, on both sides,
so that the common centroid is kept. The extraction takes lengths on a
0.01 um grid, which set 7.04 rather than 7.035 um. Then e2 is 0.50% and
e1 0.53%, which moves trim2 by +10 and trim1 by +32 steps. The model
reads A/B from the extracted netlist (1.00532 and 1.00496 for the 16- and
8-unit sets) and prints it. LVS also matched while a slip in the layout
script still drew every unit at 7.0 um, so LVS does not show these
lengths. The ratios that the model prints do.

Over the 200 draws of the model bench the lowest words are +17 and +5 at
tt and +18 and +5 at ss_hot, and codes 1 and 1022 come out at full width
(DNL within 0.071 LSB of zero in every draw, no missing code).

4.12 Stage fits with the comparators in place
---------------------------------------------

The fits of note 4.1 used four residue levels in mirror pairs, which fold
an odd (cubic) term of the OTA into slope and DAC step with no residual,
and capacitors in place of the comparators, with no strobe. The
comparators kick the output in every hold, A samples what is left of the
kick at the end of the hold, and B does not, so the kick reaches the
next residue in step with the comparators' own decision. In normal
conversions that decision is the driven one, but in the trim procedure
the forced decision differs from it, so the kick escapes the trim words.

The model bench now runs one deck of the MDAC with the ladder and both
comparators strobed as in the converter. It holds eight conversions at
1.2 MHz, with inputs that are not mirror pairs, the strobe at 355 ns and
150 ns in turn, and in some cycles of each set the redundant decision
rather than the comparators' own. Two of them run all ten cycles, the
others stop after cycle 4, and a short conversion is the same as a whole
one up to the end of its last hold. The settled reference is a last
conversion in the same deck at half the clock rate. All sets are fitted
at once with a cubic term and the kick of every hold at both ends of the
strobe window, because a cycle's output shows the kick of the next hold
as well. The settled cycles give each set's gain. At tt the fits leave
14.5, 22.5, 108, 98 and 139 uV rms in the 16- to 1-unit sets, and the
kick reaches the next residue with 0.03, 0.29, 0.55, 0.63 and 0.01 mV at
355 ns and -0.10, 0.07, 0.38, 0.54 and -0.13 mV at 150 ns. The cubic
terms are up to 0.026 V^-2, about 2 mV at a 0.42 V output. At ss_hot the
same fits give -0.05, 0.02, -0.25, -0.27 and 0.52 mV at 355 ns, of
another sign than at tt for the 4- and 2-unit sets. With eight cycles
for each of the 16- to 2-unit sets the fits resolve a kick only to a few
tenths of a mV, about the size that was to be found, and more
conversions would tighten this at a cost in CPU.

The split between gain and settling rests on one settled cycle per set
for the 16- to 2-unit sets and takes the offset from the 1.2 MHz fit,
so it is only indicative. It does not enter the codes, which depend on
the product of the two. The trim words on the transistors (note 4.6)
were not run again against these fits.

One deck with eight conversions of the whole length took 43,619 time
points (6,333 rejected), 141,689 iterations and 545 s of CPU at tt. The
shortened conversions bring it to 27,305 time points (3,813 rejected),
88,578 iterations and 344 s. The model bench printed 375 and 390 s of
CPU at tt in two runs with the same time points, against 600 s a corner.
At ss_hot it runs its block runs twice, at the corner and at 27 C and
1.2 V, and printed 730 and 817 s, over the 600 s.

4.13 DNL and SNDR after trim (attempt 2)
----------------------------------------

The next table gives the model bench's figures with the noise of note
4.9, the ramp of note 4.10, the longer first two sets of note 4.11 and
the fits of note 4.12 (``signoff sim signoff/pincyc.toml model`` at each
corner, on the flat extraction of the drawn MDAC and the schematics of
bias, ladder and comparators).

=======  =========  ========  =======  =====  =====  ==========
corner   dnl_yield  sndr_db   inl_lsb  trim1  trim2  CPU (s)
=======  =========  ========  =======  =====  =====  ==========
tt       1.000      58.94     0.808    +28    +11    375, 390
ss_hot   1.000      58.77     0.557    +29    +11    730, 817
ss_cold  1.000      59.46     0.453    +29    +11    797
ff_cold  1.000      59.00     0.781    +31    +10    829
=======  =========  ========  =======  =====  =====  ==========

Both rows are met at every corner. In attempt 1 the SNDR was held
down by the model's own noise accounting and the DNL by the ramp and the
negative words, not by the circuit. The most negative word pair over the
200 draws was +19 and +5 at ss_cold and +18 and +4 at ff_cold, with DNL
within 0.058 LSB of zero at codes 1 and 1022. Before the fits of note
4.12, the same bench gave dnl_yield 1.000,
an SNDR of 59.19 dB and an INL of 0.441 LSB at tt (426 s of CPU), and
1.000, 58.68 dB and 0.548 LSB at ss_hot (729 s). The cubic terms raise
the INL at tt. The trim words in the table are those of the nominal
capacitors at 27 C and 1.2 V on the corner's process.

4.14 Planted model fault judged on a patched copy
-------------------------------------------------

On a copy with ``tests/faults/mdac_missing_unit.patch`` applied, the
model bench at tt reads 8 A against 7 B units on one side of piece 2
(A/B of 1.14286, 1.07196 and 1.03775 in the 4-, 8- and 16-unit sets) and
gives dnl_yield 0.000, an SNDR of 41.71 dB and an INL of 9.75 LSB,
against 1.000, 58.94 dB and 0.808 LSB without it. The fault now turns
model_dnl from met to missed at tt. It stays in ``signoff/pending`` until
a whole CI run has judged it at every corner.

4.15 Long weights taken out again
--------------------------------

The longer A units of note 4.11 raise the residue gain of the first two
cycles with their DAC steps, by half as much, and the trim corrects
weights only. Together with the gain error the transistors already had
(codes above mid-scale 1 to 2 LSB high without words), the converter's
gain rose by about 0.5%. ``convert`` at tt on the lengthened array with
the words +28 and +11 gave codes 2 LSB low at -0.498 V and 3 LSB high
at +0.2756 and +0.3542 V, so codes_typical rose to 3 LSB against 2
(``python3 -m benches.convert`` with the environment of ``signoff sim``
at tt, 1,435 CPU s for the sixteen conversions). The model agreed with
these codes within 1 LSB, so the words were right and the gain error is
the circuit's. The array is drawn at 7 x 7 um again, and ``make
trim-words`` found the words -1 and 0 on the model at tt. This is
attempt 3 of model_dnl. The model bench then gave the figures below
(``signoff sim signoff/pincyc.toml model`` at each corner, the tt row
from the run of ``make trim-words``).

=======  =========  ========  =======  ==========
corner   dnl_yield  sndr_db   inl_lsb  CPU (s)
=======  =========  ========  =======  ==========
tt       0.635      58.92     8.613    396
ss_hot   0.685      58.81     8.365    791
ss_cold  0.685      59.42     8.621    816
ff_cold  0.445      58.94     8.503    852
=======  =========  ========  =======  ==========

model_sndr is met at every corner. model_dnl is not: with negative
words code 0 is never reached, and code 1 takes the whole ramp past
full scale (DNL -1 at code 0 and up to +10 LSB at code 1 in the worst
draw, words -15 and -6). The INL figure carries the same end. Lengthening
A less, so that the lowest words over the draws stay near zero, would
leave about 0.3% of gain error against 0.5%, and was not tried for want
of time. model_dnl stays pending after three attempts, and with it the
planted fault mdac_missing_unit, which cannot be judged while the row
fails without it.

5. Failures met on the sequencer's phase paths
==============================================

The decision register and the DAC selects moved into ``pincyc_seq``,
whose outputs now include the registered decisions and the DAC selects
(``DECP``, ``DECM``, ``DACP``, ``DACN``, ``DACZ``). The figures of this
section come from the last run of each of the ``logic`` and ``flow``
benches through ``signoff sim``, from Icarus runs of the logic
testbenches on patched copies of the RTL, and from OpenSTA on the
synthesised and the routed netlists. Every timing figure is of the
routed and extracted netlist of the stock OpenROAD flow, with the 5%
derate. The kit's Liberty has no slow cold corner (slow is 1.08 V,
125 C, fast 1.32 V, -40 C), so the logic delays of ss_cold are not
timed.

The next table gives the figures of the last flow run, which took
188 CPU s for the flow and its timing (160 s in an earlier run with the
same figures, 558 s before these changes).

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - row
   * - worst setup slack
     - 1.427 ns
     - 2.357 ns
     - at least 0
   * - worst hold slack
     - 0.305 ns
     - 0.056 ns
     - at least 0
   * - clock-gating checks
     - 84
     - 84
     -
   * - gated outputs with an unchecked phase gate
     - 0
     - 0
     - at most 0
   * - phase skew
     - 1.233 ns
     - 0.505 ns
     - at most 2 ns
   * - latest phase-to-output delay
     - 1.573 ns
     - 0.643 ns
     - bound of 3 ns in the SDC

Routing left no violation. The phase skew is the latest delay from one
phase pin to the outputs it gates less the earliest delay from another
phase pin, over every pair of the four phases. The smallest hold slack
is the gating check of the P2 gates at the fast corner: a select
launched at the fall of P2 reaches its gate 0.156 ns after the fall,
0.056 ns beyond the 0.1 ns margin of the SDC.

5.1 Phase gates merged into complex cells
-----------------------------------------

OpenSTA infers a clock-gating check only where the phase enters an AND
or an OR as a term of its own. Synthesis had merged eleven phase gates
(``ORST``, ``AHLD0`` to ``AHLD4``, ``BHLD0`` to ``BHLD4``) into o21ai
and a221oi cells, which got no check (pincyc design review, R24). Each
phase now meets its select in a two-input ``phase_and`` that synthesis
keeps whole, and ORs join only gated phases and held levels. The flow's
``SYNTH_KEEP_MODULES`` found no module, because the slang front end
names each instance's copy of the module apart
(``phase_and$pincyc_seq.sin_gate``), so the module carries the
``keep_hierarchy`` attribute instead. The flow bench counts, for every
gated output, the cells of its fan-in that carry a phase out and take a
signal without one in, and counts the output when one of them has no
gating check. ``AOUT0`` is never asserted (piece 0 never resamples), so
it has no gate and is left out of the count. The logic bench finds no
failure in 40,825 conversions and no output off its reset value.

5.2 Clock trees on the phases
-----------------------------

Clock-tree synthesis balanced the phases as clocks and put 56 delay
buffers on P1's path, so P1-gated outputs lagged P1 by up to 6.5 ns at
the slow corner (pincyc design review, R23). Only CLK now gets a clock
tree (``CTS_ARGS`` with ``-clk_nets clk``). A first attempt kept one
named inverter for each falling edge and gave the inverted nets their
trees, but clock-tree synthesis stopped (CTS-0056), because the flow
clones every clock inverter next to its register before it builds a
tree, so the named nets no longer existed. With the clones each
falling-edge register has its own inverter on P2, and P2 drives 89 pins
directly. The SDC bounds every path from a phase pin to a gated output
between 0 and 3 ns, and phase_gen's inv_4 drives each phase pin in the
timing.

The routed phase nets carry 101.2 fF (P1), 80.5 fF (P1E), 390.7 fF (P2)
and 44.5 fF (P2E) of pin and wire capacitance, which the flow bench
writes to ``spice/pincyc_seq_loads.spice`` for the macro. Each gated
output leaves through a port buffer (sg13g2_buf_1), which gives
2.76 kohm and a 0.144 ns edge (10 to 90%) into 20 fF at the typical
Liberty.

5.3 Port nets without wire parasitics
-------------------------------------

The sign-off timing linked a wrapper around the routed module and read
the extraction under its instance. OpenSTA left 117 drivers
unannotated, the phase pins among them, so the phase nets carried no
wire capacitance and their delays no wire delay. Note 4.4's slacks were
taken that way. The register clock pins that stand for the switches are
now added to a flat copy of the routed netlist, so that the extraction
annotates the nets of the routed design. Only the added registers' own
outputs and one dummy load of the clock tree stay unannotated.

5.4 Reset test blind to flushed registers
-----------------------------------------

The reset testbench only looked for unknown outputs. A register left
without reset (``done_q``) is loaded by the phases while ``rst_n`` is
held, so it never showed. The testbench now applies a reset pulse of
0.5 ns between phase edges in each of the 72 phase states of a
conversion, after a conversion that leaves the registers away from
their reset values. Every output must then hold its reset value from
the pulse until the selects of clock 1 load, with the comparators
unresolved. The test case ``tests/cases/reset_done_unreset.patch``
takes the reset from ``done_q`` in a copy of the RTL, and the test sees
``drdy`` leave its reset value. A check for unknown outputs alone sees
nothing on the same copy.

6. Failures met while joining the macro
=======================================

``spice/pincyc.spice`` joins ``pincyc_core``, ``phase_gen`` and
``pincyc_seq``. The sequencer runs in Verilator through ngspice's
``d_cosim``, built by ``make cosim`` from ``rtl/pincyc_cosim.v`` (one
input vector and three output vectors of 22 bits each). Its inputs are
read through ``adc_bridge`` at half the supply and its outputs leave
through ``dac_bridge`` into a kit cell's output stage: two conductances
of 1/2.76 kohm to VDD and VSS, the drive of the ``sg13g2_buf_1`` that
the flow puts on every port. The phase and comparator nets carry the
routed pin and wire capacitance of ``spice/pincyc_seq_loads.spice``.
The figures of this section come from single conversions of the
``convert`` deck at tt, run by hand with ngspice from a run folder of
``signoff sim``, on the flat extraction of the drawn MDAC and the
schematics of the other cells.

6.1 Operating point with every switch open
------------------------------------------

The first macro deck found no operating point: gmin and source stepping
failed and the transient operating point ended in NaN. ``d_cosim``
presents all-zero outputs until its first event, which comes only after
its delay, so the operating point was solved with every switch of the
MDAC open and the summing nodes and plates floating. The same deck with
the reset levels tied in converged at once. The two-state model also
never saw a reset held from time zero, because its registers act on
edges only. Two changes mend it. The wrapper arms a latch at the first
rise of ``clk`` and holds ``rst_n`` high until then, which gives a held
reset its falling edge before the operating point is solved. Outputs
whose reset level is high (``ORST``, ``DACZ`` and the ``CMI``, ``SUM``
and ``HLD`` controls of every piece) leave the wrapper inverted and come
back through inverting bridges, so the all-zero outputs before the
first event already are the reset state. A test checks that the
inverted set equals the model sequencer's reset levels.

6.2 Comparators held at their balance point
-------------------------------------------

With the bench's strobe gone, a conversion of -0.498 V gave code 331.
In clock 2 the high comparator's latch nodes stayed at 0.593 and
0.619 V through the strobe, with 0.5 V of differential input. ngspice
lowers trtol to 1 in a deck with XSPICE devices, and the deck had set
it back to the default 7 (``xtrtol=7``) to save time points. The
latch's nodes carry less charge than chgtol (1e-14 C), so the step
control did not see them regenerate, and steps of a few hundred
picoseconds across the strobe edge, which phase_gen now makes without a
breakpoint, held the latch at its balance point. trtol of 3 gave the
same fault and trtol of 2 stopped at a strobe. trtol of 1 and
chgtol of 1e-15 at trtol 7 both gave the right decisions (code 3
against 2) at about the same cost, 15,165 to 16,223 time points
against 8,573 at trtol 7. A breakpoint at the strobe's crossing from an
extra sense bridge did not help (8,747 time points, both comparators
still high). The benches keep ngspice's trtol of 1 for decks with
XSPICE devices.

6.3 Stops at the start of a strobe
----------------------------------

At trtol 1 five of the first ten conversions at tt stopped with a time
step of 1.25e-20 s and no node named, and were rerun with a 7 ns step
limit. Every stop came as STROBE left 0 V, at 1.91564, 6.07649 and
7.74603 us in three of the decks (about 245 ns after a rise of CLK).
At that instant the ramp node of phase_gen's strobe delay sat at the
switching point of its first inverter and the next inverter was
switching. The changes tried on decks that had stopped gave the
following. Taking out phase_gen's keeper MR4 let one deck, run to
2.3 us only, pass the instant where it had stopped, but later whole
runs without MR4 still stopped at strobes. A 100 ps delay on the input bridges in place of
10 ps let one deck run through, and later runs with it still stopped.
A hysteresis of 0.3 to 0.7 of the supply on the bridges of ``UP`` and
``DN`` moved the stop to 10.2489 us. With a 1 ns delay on those two
bridges, ``itl4`` of 40, or Sparse 1.3 in place of KLU, the deck stopped
at the same instant. A run with ``gmin`` of 1e-11 was not taken to its end.
The keeper stays, since taking it out mended nothing. The bridges keep
a 100 ps delay, about that of the kit gate that takes each input in the
routed sequencer, and a single threshold at half the supply.

What did mend the two decks tried is a breakpoint at every strobe
edge, the same cure as note 7.1 found for the bench phases. The bench
phases give one at the corner of each PWL ramp, and the phases of the
macro give none. At the instant of a stop the step had
grown on the slow ramp of the strobe delay while the inverters after it
switched, and a Newton iterate that runs away on such a step makes the
kit models return NaN, after which every shorter retry fails too. The
``macro`` bench therefore hangs sense-only bridges on the strobe chain,
each driving only its own 1 fF mark, so that ngspice stops at every
crossing and takes short steps after it: phase_gen's ``SP`` and ``SK``
and ``STROBE`` as they cross half the supply, and ``STROBE`` again 100,
200, 300, 400 and 600 ps later. With the first three marks both decks
that had stopped at 5.2495 and 5.2446 us ran through (17,017 and 17,319
time points against about 16,000 without the marks), with codes 384 and
1023 against ideal 384 and 1022. They do not mend every deck. In a
whole run with the first three marks one of four conversions stopped
at 11.9127 us, and with all eight marks two of four stopped at their
first attempt, at 4.4031 and 6.0695 us. The marks change no node of
the circuit. A stopped attempt is still rerun with a smaller step
limit, and its log is kept beside its deck.

6.4 Cost of a conversion on the macro
-------------------------------------

A conversion of the macro at tt took 15,697 to 16,412 time points, of
which 4,171 to 4,287 were rejected, and 216 to 280 CPU s with the
machine shared by other runs, against about 5,000 time points for a
conversion with bench phases. Three causes add up. trtol is 1 (note
6.2). The run is 14.5 clocks long, because the reset synchroniser
starts clock 1 at the fourth rise of CLK and the code leaves the adder
at the fall of CLK in clock 12. The phase generator's kit gates switch
at every edge of CLK: at trtol 1 about 350 time points fall in the
40 ns after each edge, against 5 to 10 for a bench phase. With the stops
of note 6.3 the sixteen conversions of a corner would take about three
times the CPU of the bench-phase runs, and the nine converter runs of
CI would pass CI's cut of 120 minutes. The converter rows therefore
stay on the bench phases, the kit-cell decision register of
``dac_ctrl`` and the Python correction, as before. The macro runs in
its own bench, ``macro``, on four inputs at tt, with the rows of its own
in ``benches/macro.toml``. Its record in ``doc/macro.txt`` (``make
macro`` on the netlists committed here) meets every one of those rows
at tt: codes within 1 LSB of ideal, the adder's code equal to the
Python correction in all four, a summing-node lead of 4.78 ns, a
non-overlap of 12.47 ns at the switch gates and STROBE 236.7 to
269.8 ns after CLK. Its four conversions took 1,311 CPU s and 18,825 to
19,695 time points, and one of them needed three attempts. Even with
the marks of note 6.3, two of four conversions stopped at their first
attempt in another run, so the bench is
a make target outside CI (``make macro``), whose outcome is recorded in
``doc/macro.txt``, and not a part of ``signoff/pincyc.toml``, where a
conversion stopped at every step limit would fail CI.

7. Failures met in the simulator
================================

The figures of this section come from the ``convert`` decks that
``signoff sim signoff/pincyc.toml convert --samples 0`` wrote at ss_cold
and ff_cold (runs ``cost_ss_cold`` and ``cost_ff_cold`` on commit
d534b31), on the flat extraction of the drawn MDAC and the schematics of
bias, ladder, comparators and ``dac_ctrl``, and from the same decks run
again by hand with ngspice at the 10 ns step limit and ``rusage all``.
Counts are time points and Newton iterations of the transient.

7.1 Time step collapse at the strobe
------------------------------------

The bench at ss_cold ran its sixteen conversions at the first step limit
(1,309 s of CPU). At ff_cold conversion 10 (+0.125 V, strobe at 355 ns)
stopped with the 10 ns and the 7 ns limit and conversion 15 (+0.498 V,
strobe at 150 ns) with the 10 ns limit (1,770 s of CPU). By hand,
conversion 10 stopped at 7.85557 us, 0.57 ns into the rise of the strobe
of clock 9, "trouble with node vrefp", with a last step of 1.25e-20 s
and 1,111 iterations on that time point. Conversion 15 stopped at
5.1503 us, 0.3 ns into the strobe rise of clock 6, naming node vrefn.

The node named is not involved. With ``set ngdebug`` ngspice reports
node vrefp as NaN on the retries at that instant, and with the supply
and reference sources listed below the converter instance the same deck
stops at the same instant naming node vinp: the message names a node
that failed an earlier test, near the head of the node list. The
collapse follows from the NaN. After a failed Newton solve ngspice
retries with a step 8 times shorter, and here every retry failed down to
the minimum step. This fits ngspice starting each retry from the last
iterate, at which the compiled PSP and r3_cmc models, which have no
voltage limiting, return NaN again. The first NaN was not traced to a
device. It appears on the first step that fails, 0.3 to 0.57 ns into the
strobe ramp where the comparators regenerate, and a model returns NaN
only far outside the supply, so it is taken to come from a Newton
iterate that runs away on that step. A single sg13_lv_nmos at ff_cold
(operating point by hand) stays finite with its gate anywhere within
+/-100 MV and its drain within +/-100 kV, and returns NaN with its drain
at -100 MV, while the rppd model stays finite with one end anywhere from
-3 kV to +3 kV.

The table below gives conversion 10 at ff_cold under changes of the
deck. Any change of the deck of a fraction of a percent moves the time
points off that instant, and with them the stop, so the ladder, its
r3_cmc model, the reference pins and the solver are not the cause (this
also explains the run with ideal ladder resistors of note 1.5).

=============================================  =====================  ========  ========  ==========
Deck                                           Result                 Accepted  Rejected  Iterations
=============================================  =====================  ========  ========  ==========
as the bench wrote it                          stop at 7.85557 us        3,372       698      31,768
rppd copied under another name                 the same stop             3,372       698      31,768
Sparse 1.3 instead of KLU                      stop at 7.85557 us        3,371       697      31,728
sources listed after the converter             stop, node vinp           3,374       695      31,782
ladder of ideal 21.9 kohm resistors            through                   4,381       919      19,679
rppd without end resistance (rzspec=0)         through                   4,378       907      19,655
end resistance as ideal 69 ohm resistors       through                   4,369       910      19,660
rppd 0.02% longer                              through                   4,368       913      19,745
rppd without parasitic capacitance             stop at 7.0223 us         2,973       604      27,890
strobe ramp with four collinear points         through                   4,549       865      19,314
=============================================  =====================  ========  ========  ==========

The last row is the one change that keeps the waveform exactly. The
bench strobe rises in 1 ns, and from the corner at the start of the ramp
ngspice took steps of 100 and 200 ps at conversion 15 and steps of 84 to
104 ps at conversion 10 before the step that failed. Four more points on
each rising ramp, 0.2 ns apart and on the same line, are breakpoints,
after each of which the step starts again from 1 to 16 ps (at most 88 ps
on the ramp in both conversions). With these points every conversion ran
through at the 10 ns limit at ff_cold (16 of 16) and at ss_cold (16 of
16), with the same sixteen codes and decisions as the bench runs above.
With them the sixteen conversions took 4,419 to 4,797 accepted and 824
to 1,034 rejected time points and 18,360 to 21,335 iterations at
ff_cold. At ss_cold the sixteen decks as the bench wrote them took
66,535 accepted and 13,762 rejected time points and 295,337 iterations
in all, and with the points 69,243, 12,814 and 292,748, so the points
add 4% of accepted time points and save 7% of the rejected ones and 1%
of the iterations. The points also carried two decks through that stop
without them: conversion 10 at the 7 ns limit (4,899 accepted and 861
rejected time points, 20,001 iterations) and conversion 10 with the
rppd's parasitic capacitance removed (4,534, 844 and 19,143). Why the
shorter steps keep the iterate from running away was not shown, and four
failing decks and two stops in 32 conversions before against none after
are thin evidence, so the command benches keep their ladder of step
limits. The bench phases now put the four points on every rising ramp
of STROBE (``benches/rig.py``). The macro's strobe has no PWL corner,
so its bench marks each strobe edge with sense-only bridges instead
(note 6.3).
