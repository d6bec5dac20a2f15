.. ----------------------------------------------------------------
.. design_review.rst : review findings and the runs that cover them
.. ----------------------------------------------------------------

================================
pincyc design review
================================

1. Findings before design
=========================

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner. Each finding below is stated with
its failing case, its severity, the fix taken into the design and the
test or run that covers it. A run named here is a bench of
``signoff/pincyc.toml`` on the schematic netlists.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss_cold and 1.08 V the two thresholds of a minimum-length
       transmission gate add up to the supply, so a top-plate gate near
       VCM is off and the first residue misses settling.
     - serious
     - Top-plate gates at L = 0.5 um, sized at ss_cold for the
       0.27 to 0.83 V range and scaled per sub-capacitor. Their gate
       load is part of the OTA output load.
     - Bench ``switch_ron`` at ss_cold sweeps every top-plate gate from
       0.27 to 0.83 V (results in section 3).
   * - R2
     - A sub-capacitor that leaves the set floats, and the charge of its
       top-plate gate lands on the remaining B when the gates open in the
       wrong order.
     - serious
     - Break-before-make shedding: the summing-node switch opens on the
       early phase, the top-plate switch on the late phase, and the
       left-out plates are then held at VCMI and VCM until the next
       sample phase.
     - The bench phase schedule (``benches.phases``) and its test of the
       opening order. The leakage run at ss_hot and at fast and hot is
       not built yet (pending).
   * - R3
     - The strobe came too late, and the decision used by the DAC could
       differ from the one used by the adder.
     - serious
     - Strobe well before the end of S and H, one register clocked by
       the falling edge of CLK feeding both the DAC and the correction,
       and an unresolved comparator read as dk = 0.
     - Bench ``comparator`` at 1 mV overdrive at ss_cold, and the
       +/-125.0 mV inputs of ``convert`` at both strobe times.
   * - R4
     - With 1 mV of OTA offset sigma one of five mismatch samples can
       miss 4 LSB, because trim corrects weights only.
     - serious
     - OTA input offset sigma budget of 0.6 mV, with the capacitance of
       the pair counted in the feedback factor.
     - Row ``codes_mismatch`` (pending until corners and mismatch are
       closed).
   * - R5
     - A configuration of kind models runs no DRC, LVS or extraction, so
       the drawn MDAC could not be held to them.
     - serious
     - ``signoff/mdac.toml`` of kind analog for the drawn MDAC, with its
       locked settling row.
     - ``signoff/mdac.toml`` and ``signoff/ota.toml`` of kind analog, with
       DRC, LVS and extraction of the drawn MDAC and OTA and their locked
       rows. Both rows wait for the cells of their benches that are not
       drawn yet (pending).
   * - R6
     - The weighted sum lies on a quarter-LSB grid, so round half to
       even adds 0.25 LSB of DNL and disagrees with the adder at ties.
     - minor
     - floor(x + 1/2) in the correction, the model and the adder.
     - ``tests/test_correction.py``, a sum of exactly 512.5.
   * - R7
     - The noise budget left out the charge frozen at shedding and the
       OTA noise of the amplify phases.
     - minor
     - A budget of 210 uV rms, each term added per cycle in the model
       from .noise estimates.
     - Comes with the model (pending).
   * - R8
     - The CPU time of the convert bench was uncertain against its
       budget of 10 minutes per corner.
     - minor
     - Measure it at ss_cold in the first step and record the CPU time
       of every convert run.
     - The convert bench writes its CPU time into its log (section 3).

2. Findings of the second review
================================

A second reading of the plan and the specification raised four cases.
They are kept here with their state.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - state
   * - C1
     - CLK has no edge 60 ns before its fall, so a strobe delayed from
       the rising edge by kit cells can arrive after the register has
       captured the decision at a slow corner.
     - serious
     - phase_gen gets a STROBE output delayed from the rise of CLK by
       150 to 355 ns at every corner. The bench strobe is driven at both
       ends of that range.
     - Bench part done: ``convert`` runs eight inputs with the strobe at
       150 ns and eight at 355 ns. phase_gen is not built yet (pending).
   * - C2
     - No block retimes the set selects into switch controls, so a set
       change at the clock edge could move a top plate before its
       summing-node switch is open.
     - serious
     - A kit-cell switch_ctrl leaf that opens summing-node switches at
       the fall of P2E and top-plate switches at the fall of P2, and
       gates the phase-type enables.
     - The bench schedule already follows this order. switch_ctrl is
       not built yet (pending).
   * - C3
     - Only the first cycle's settling is measured, so a slow later cycle
       at quarter bias would pass every row.
     - serious
     - mdac_settle measures the amplify and hold errors of every set in
       its own bias state at every corner and feeds them to the model.
     - ``mdac_settle`` prints the amplify and hold errors of every set
       in its own bias state at every corner, on the extracted MDAC. The
       model that reads them is not built yet (pending).
   * - C4
     - The MDAC is extracted as three separate leaves, so the wiring
       between them is never drawn, compared or extracted.
     - serious
     - Draw the MDAC as one cell placing and wiring its leaves, with DRC,
       LVS and extraction on it, and use that netlist in mdac_settle.
     - ``layout/mdac.tcl`` places the drawn OTA, switch bank and
       capacitor array and wires them. DRC, LVS and extraction of that
       cell run in ``signoff/mdac.toml``, and ``mdac_settle`` simulates
       its flat extraction.

3. Findings of the first-cut review
===================================

The first cut was read as netlists and waveforms, and the plan was then
revised and read again. These findings add to the two reviews above. A
bench named here is one of ``signoff/pincyc.toml`` on the schematic
netlists. R15 and R17 concern the logic and the phase generator, which
are not built yet.

.. list-table:: Findings of the first-cut review
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - At ss_cold the output common mode sat 0.10 to 0.15 V low at full
       bias, because the CMFB steered only one of four bias units.
     - serious
     - The OTA's first stage always runs all four units and the CMFB
       sets all of its top sources through VCTRL, MC and VTOP. Only the
       second stage follows the bias state.
     - Row ``output_cm`` (project's own): ``convert`` prints the output
       common mode's largest distance from VCM at the end of every hold
       and amplify phase, at most 30 mV at every corner.
   * - R10
     - VCMI from an NMOS diode rose to 0.36 V cold and left the tail
       source 66 mV.
     - serious
     - VCMI comes from a PMOS replica of the input pair 0.3 V below VDD
       (cell ``bias``), so it falls to about 0.19 V at ss_cold.
     - Row ``tail_headroom`` (project's own): ``convert`` prints the least
       voltage across the tail source through a conversion, at least
       100 mV. It also prints the lowest summing-node voltage.
   * - R11
     - First-cycle settling missed 0.25 LSB while the converter used 37 uW.
     - serious
     - Two-stage OTA with 0.73 pF Miller capacitors and 6.1 uA a side in
       each of the four second-stage units at tt.
     - Row ``settling_first_cycle`` (``mdac_settle``), with the stretch
       row ``ota_current_ratio`` printed by ``convert``.
   * - R12
     - A 0 V source inside the OTA broke the common-mode loop.
     - serious
     - VCS and VCTRL are two ports of ``ota``, joined in
       ``spice/mdac.spice``.
     - ``ota_loop`` breaks the loop between the two pins, and LVS of the
       drawn OTA in ``signoff/ota.toml`` matches with both pins apart.
   * - R13
     - The loop bench loaded the OTA with lumped capacitors.
     - serious
     - Every case is built from the real ``mdac_caps``,
       ``mdac_switches``, comparators and ladder, broken at the ota's pins.
     - Rows ``ota_phase_margin`` and ``ota_cm_phase_margin``, worst of ten
       cases.
   * - R14
     - The converter bench took 2,700 s of CPU per corner.
     - serious
     - Bench controls drive the IP's gates through 100 ohm, reltol is
       3e-4, a run stops after the last decision and starts from the
       CMFB's balanced point with one reset clock.
     - The CPU time that ``convert`` prints at every run (design notes
       2.11).
   * - R15
     - Set selects clocked by CLK change inside the phases they gate.
     - serious
     - Selects registered at the fall of P2, phases declared as
       generated clocks in the flow.
     - Built in ``pincyc_seq``. The ``logic`` bench checks every control
       against the model sequencer, and ``convert`` on the macro prints
       the least lead of a summing-node switch's opening over its
       top-plate switch's at the switch gates (row ``summing_lead``).
   * - R16
     - The converter rows would never simulate the drawn MDAC.
     - serious
     - The converter benches will simulate the flat extraction of the
       whole drawn MDAC.
     - ``convert``, ``startup`` and ``mdac_settle`` list the cell
       ``mdac``, whose layout key makes them read its flat extraction
       (``spice/pincyc_core.spice`` and the settling deck no longer
       include ``spice/mdac.spice``). ``ota_loop`` reads the separate
       extractions of the OTA, the switch bank and the array. The
       estimated wire loads have left ``spice/mdac.spice`` and the switch
       schematic.
   * - R17
     - Kit delay chains in phase_gen would spend the CPU budget.
     - serious
     - Bias-starved stages for the short intervals, the CMFB preset by an
       initial condition.
     - Built: the preset (design notes 2.10) and phase_gen, which clocks
       every converter run of the macro (design notes 6).
   * - R18
     - A single folded-cascode stage might not swing the first residue
       at ss_cold.
     - serious
     - The DC sweep of the first cut missed (design notes 2.1), so a
       second stage follows the folded cascode.
     - Rows ``ota_swing_low`` and ``ota_swing_high`` (project's own) of
       bench ``ota_swing``, at every corner.
   * - R19
     - VCMI of 0.30 V left the input pair half its common-mode margin at
       ss_cold.
     - serious
     - The replica of R10, with the bottom-plate switches and the summing
       node checked at that level.
     - Rows ``tail_headroom`` and ``ota_swing_low``, and the summing-node
       low that ``convert`` prints.

The cases of the second review now stand as follows. C1 and C2 are
unchanged: the bench drives the strobe at both ends of its range and
follows the shedding order, and phase_gen and the gating logic are not
built yet. C3 is built: ``mdac_settle`` prints the amplify and hold
errors of every set in its own bias state. C4 is built: the MDAC is
drawn as one cell (``layout/mdac.tcl``) that places the OTA, the switch
bank and the capacitor array and wires them, and it is clean in DRC and
matched in LVS.

4. Runs
=======

"CI run" is the whole run of ``signoff run signoff/pincyc.toml`` in
``.ci/run`` on a clean clone. Its converter benches simulate the flat
extraction of the drawn MDAC, ``ota_loop`` the separate extractions of
the OTA, the switch bank and the capacitor array, and every bench the
schematics of the bias cell, the reference ladder, the comparators and
``dac_ctrl``. "Crossings" is ``make crossings``, recorded in
``doc/crossings.txt`` on the same netlists.

.. list-table:: Runs for the findings
   :header-rows: 1

   * - finding
     - run
     - result
   * - R1
     - ``switch_ron`` at ss_cold, 0.27 to 0.83 V (crossings)
     - worst top-plate gate 4.42 kohm against 5 kohm; the comparator
       multiplexer reaches 17.0 kohm
   * - R2
     - ``convert`` at ss_hot and at ff, 1.08 V, 125 C with bcs passives,
       left-out plates held as in the schedule (crossings)
     - every code within 2 LSB at both corners and tail headroom within
       its row; output common mode 28.4 mV at ss_hot and 31.6 mV at ff,
       1.08 V, 125 C against 30 mV (the second open)
   * - R3
     - ``convert`` at tt, +/-125.0 mV with the strobe at 150 and 355 ns
       (CI run)
     - codes 385, 385, 641 and 641 against ideal 384 and 640
   * - R4
     - ``ota_offset``, 30 samples at tt, and ``convert`` with five
       mismatch samples at tt (CI run)
     - offset sigma 2.76 mV against 0.6 mV; worst code 8 LSB against
       4 LSB, with code offsets from -6.9 to +1.9 LSB (both open)
   * - R6
     - ``tests/test_correction.py``, a weighted sum of exactly 512.5;
       ``tests/test_model.py``, the model's adder against the correction;
       ``logic`` (``signoff sim``, tt), every tie and the trim extremes
       against the SystemVerilog adder
     - 513, with round half to even giving 512; no difference between
       the model's adder and the correction; failures 0 over 40,785
       vectors, among them 39,366 ties
   * - R7
     - ``model`` at tt and ss_hot (``signoff sim``), noise terms from
       .noise estimates of the flat MDAC extraction
     - 437 and 489 uV at the output of the first amplify phase, about
       300 uV referred to the input against 210 uV; model_sndr 56.67 dB
       (tt) and 56.05 dB (ss_hot) against 57 dB (open, design notes 4.3)
   * - R8, R14
     - ``convert`` CPU time of its sixteen conversions, one ngspice thread
       each (CI run)
     - 2,516 s at tt, 2,330 s at ss_cold, 2,163 s at ss_hot, 2,849 s
       at ff_cold and 2,413 to 2,767 s per mismatch sample, against
       1,000 s; the convert runs 22,671 s and the whole of ``.ci/run``
       30,900 s of CPU in 77 minutes on 8 cores, against 10,000 s for
       CI (both open); a second whole run took 27,087 s in 69 minutes,
       convert 1,858 to 2,453 s a run. The machine of those runs is slower than the one
       of the earlier runs: ``startup`` at tt alone took 310 s on it,
       against 170 to 190 s a corner in the CI run before on the other
       machine
   * - R9
     - ``convert`` at every corner (CI run)
     - output common mode within 28.4 mV of VCM (ss_hot), against 30 mV;
       59.4 to 66.8 mV in three mismatch samples (open)
   * - R10, R19
     - ``convert`` at every corner (CI run)
     - least tail voltage 402 mV (ss_hot) against 100 mV; lowest
       summing node 95.8 mV at ss_cold
   * - R11
     - ``mdac_settle`` and ``convert`` at every corner (CI run)
     - first-cycle error 0.157 LSB worst (ss_hot) against 0.25 LSB;
       power 72.5 uW at tt against the 80 uW budget; stretch
       ota_current_ratio 0.561 to 0.594, missed against 0.55
   * - R12
     - ``signoff run signoff/ota.toml`` (CI)
     - DRC clean, LVS match with VCS and VCTRL as two pins
   * - R13
     - ``ota_loop`` at every corner (CI run)
     - pm_deg 62.7 (ss_cold) and cm_pm_deg 49.3 (ff_cold) worst,
       against 60 and 45; 60.5 (ss_bcs) and 51.1 worst at the crossings
   * - R16, C4
     - ``signoff run signoff/mdac.toml`` (CI), and ``convert``,
       ``startup`` and ``mdac_settle`` (CI run)
     - DRC clean and LVS match of the drawn MDAC (169,382 um2, 8.84 pF of
       wiring), planted fault mdac_uncrossed_inputs caught by LVS;
       the converter benches read the MDAC's flat extraction
   * - R15
     - ``logic`` and ``flow`` (``signoff sim``)
     - the set and bias selects load at the fall of P2 and every switch
       control equals the model's sequencer in all six phase states of
       every clock; 49 clock-gating checks in the flow with positive
       slack, not yet shown to cover every phase gate (design notes
       4.4); the converter run that shows the order needs
       ``pincyc.spice`` (pending)
   * - R16, model fault
     - ``model`` at tt with the planted fault mdac_missing_unit
       (``signoff sim`` on a patched copy)
     - LVS of the MDAC still matches; the model reads 4 A against 3 B
       units in the 4-unit set and dnl_yield falls to 0.000
   * - R17
     - ``phase_gen`` at every corner (``signoff sim``, schematic)
     - STROBE 233.6 to 266.1 ns after CLK, gap 13.3 ns and early lead
       4.34 ns least, from starved stages on a cascoded mirror of the
       bias cell, 57 transistors and 6.5 to 8.1 s of CPU a run; not yet
       inside the converter
   * - R18
     - ``ota_swing`` at every corner (CI run)
     - 70 dB of gain from 0.191 to 0.903 V per side at ss_hot, the
       narrowest corner, against 0.27 to 0.83 V

5. Findings on the corners, the drawn MDAC, the model and the logic
===================================================================

The converter at every corner, the drawn MDAC, the model, the trim
procedure, the adder and the flow were read and run, and the plan for
joining them as the macro was then read again. The findings below come
from both readings. A bench named here is one of
``signoff/pincyc.toml``, run by ``signoff sim`` at the corner given;
"model" is the model bench on the flat extraction of the drawn MDAC
with the schematics of the bias cell, the ladder and the comparators.
R22 and R28 concern the OTA's offset and are taken up with it.

.. list-table:: Findings on the corners, the model and the logic
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - The model added the OTA's output noise of every amplify phase and
       then the noise across B again, 334 uV at the input.
     - serious
     - Each cycle keeps the charge frozen on the summing node when A and
       the leaving pieces of B open, and the noise of A's sample in
       hold, each counted once from a .noise of that charge in the
       bench's noise deck (design notes 4.9).
     - A test in which only the kT/C terms give 108 uV at the input at
       300 K. ``model`` at tt and ss_hot: 163 and 178 uV at the input
       (.noise estimates). model_sndr is met at every corner, 58.81 dB
       worst (ss_hot).
   * - R21
     - Negative trim words left code 0 unreachable, and the DNL ramp
       stopped at full scale, so codes 1 and 1022 were cut short.
     - serious
     - The histogram ramp runs 8 LSB past full scale on both sides and
       prints a missing code as such.
     - ``model`` at every corner. With the long first weights of R27
       dnl_yield was 1.000 with no missing code; with the 7 x 7 um array
       the words are negative, code 0 is missing and dnl_yield is 0.445
       to 0.685 (pending, design notes 4.15).
   * - R23
     - Clock-tree synthesis balanced the phases as clocks, and the
       10 ns gap shrank to about 3.7 ns at the switch gates.
     - serious
     - Only ``clk`` gets a tree. The SDC bounds every path from a phase
       pin to a gated output, and the flow prints the phase skew.
       The macro prints the smallest non-overlap at the switch gates.
     - Row ``flow_phase_skew`` (1.233 ns slow, 0.505 ns fast), and row
       ``phase_nonoverlap`` of ``make macro`` at tt, outside CI (design
       notes 5.2 and 6).
   * - R24
     - Eleven phase gates merged into complex cells had no clock-gating
       check.
     - serious
     - Every phase meets its select in a two-input AND kept whole by
       synthesis.
     - Row ``flow_phase_gates``: 0 gated outputs without a check, 84
       checks (design notes 5.1).
   * - R25
     - The stage fits used four mirror-pair residues without the
       comparators, so odd nonlinearity and kickback were lost.
     - serious
     - One deck with the comparators and their strobe alternating
       between 150 and 355 ns, eight conversions none the mirror of
       another, a cubic term and the kickback fitted for every set
       (design notes 4.12).
     - Row ``model_agreement`` on ``convert`` at tt. The trim procedure
       on the transistors was not rerun.
   * - R26
     - The macro's zero-delay logic could not see the routed skew, and
       the phase nets carried no routed load.
     - serious
     - The SDC bounds and the skew row of R23; the routed pin and wire
       capacitance of each input net is written by the flow to
       ``spice/pincyc_seq_loads.spice``; the missing slow cold Liberty
       is stated with the timing.
     - ``flow``: P2 carries 390.7 fF, and the macro includes the file.
   * - R27
     - A rule in the adder alone would leave code 1 short for negative
       words.
     - serious
     - The first two sets were drawn long (A/B of 1.00532 and 1.00496),
       which gave words of +28 and +11 and the lowest pair over 200 draws
       +17 and +7 (design notes 4.11). The raised residue gain added
       about 0.5% of converter gain, and the transistor codes at tt
       reached 3 LSB against 2, so the array is drawn at 7 x 7 um again
       (design notes 4.15).
     - Not built: pending (long_first_weights). The ramp past full scale
       of R21 stands.
   * - R29
     - The CPU levers could not bring CI under its budget.
     - serious
     - Every conversion prints its CPU, time points, rejected points and
       iterations, and every bench its CPU.
     - The budgets stay pending (convert_cpu, ci_cpu). A conversion on
       the macro costs about three times one with bench phases
       (design notes 6.4).
   * - R30
     - The richer fit of R25 would triple the model bench.
     - serious
     - The levels and both strobe ends in one deck, two conversions of
       eight run to the end, the settled reference a last conversion at
       half the clock in the same deck.
     - 27,305 time points against 43,619 for eight whole conversions;
       ``model`` took 375 CPU s at tt and 730 to 817 CPU s at ss_hot,
       where the bench runs its block runs twice, against 600 s.
   * - R31
     - The README omitted operating levels and source impedances, and
       gave settling and power from bench phases.
     - minor
     - A table of operating conditions, and rows naming their bench.
     - ``make macro`` at tt (MDAC extracted): 81.3 uW, above the 80 uW
       budget.
