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
