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
     - The bench phase schedule (``pincyc.phases``) and its test of the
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
     - Comes with the layout (pending).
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
     - Not built yet (pending). ``mdac_settle`` measures the first cycle
       only.
   * - C4
     - The MDAC is extracted as three separate leaves, so the wiring
       between them is never drawn, compared or extracted.
     - serious
     - Draw the MDAC as one cell placing and wiring its leaves, with DRC,
       LVS and extraction on it, and use that netlist in mdac_settle.
     - Not built yet (pending, with the layout).

3. Runs
=======

Every figure below comes from the schematic netlists of the leaf cells
with estimated wire loads, through ``signoff sim`` or ``signoff run``.

.. list-table:: Runs for the findings
   :header-rows: 1

   * - finding
     - run
     - result
   * - R1
     - ``switch_ron`` at ss_cold (ss, 1.08 V, -40 C), 0.27 to 0.83 V
     - worst top-plate gate 4.22 kohm scaled to the 16-unit set, against
       5 kohm; the comparator multiplexer reaches 17.0 kohm
   * - R3
     - ``comparator`` at ss_cold, 1 mV overdrive
     - 0.99 ns (high comparator) and 1.36 ns (low comparator) from the
       strobe, against 40 ns
   * - R3
     - ``convert`` at tt, +/-125.0 mV with the strobe at 150 and 355 ns
     - codes 384, 384, 640 and 640 against ideal 384 and 640; at ss_cold
       the same inputs give 394, 395, 629 and 630, because the residue
       then clips at the OTA swing (corners are open)
   * - R6
     - ``tests/test_correction.py``, a weighted sum of exactly 512.5
     - 513, with round half to even giving 512
   * - R8
     - ``convert`` CPU time of its sixteen conversions, one ngspice thread
       each, written to the bench log by every run
     - 2715 s at tt and 2309 s at ss_cold, against 600 s per corner; the
       budget is missed by four times and stays open
