# pincyc

pincyc is a 10-bit, 100 kS/s cyclic ADC hard macro on IHP SG13G2, the
housekeeping converter of a power-management chip. One fully
differential 1.5-bit MDAC in the four-capacitor form serves all eleven
cycles of a conversion. Its capacitor set shrinks with each bit's weight
(16, 8, 4, 2 and then 1 unit of 75 fF per capacitor) and the OTA bias is
switched down with it (full, half, quarter), so the LSB cycles cost less
charge and current than the MSB cycle. Two StrongARM comparators at
+/-Vref/4 form the sub-ADC, and a redundancy adder with two trim words
forms the code.

## 1. Block diagram

The converter is built as follows. Leaf blocks are xschem schematics in
`cells/`, and the levels above them are SPICE in `spice/`.

```
                 VREFP VREFN                      VCM
                    |    |                          |
 VINP ---+     +-----------+      +---------------------------------+
 VINN ---+---->| mdac_     |<---->|  mdac_caps: A and B per side,   |
         |     | switches  |      |  sub-capacitors 8-4-2-1-1 units |
         |     +-----------+      +---------------------------------+
         |       |  SUM  ^ OUT
         |       v       |
         |     +-----------+   VBP VBPC VBN VBNC VCMI   +------+
         |     |   ota     |<---------------------------| bias |<-- IBIAS
         |     | folded    |   BS1 BS0 (full/half/qtr)  +------+
         |     | cascode + |
         |     | 2nd stage,|
         |     | SC CMFB   |
         |     +-----------+
         |       | OUT
         v       v
      2:1 multiplexer (VIN in S, OUT in H)
                 |
        +--------+--------+        +------------+
        | comparator high |--UP--->|  dac_ctrl  |--DECP/DECM--> correction
        | comparator low  |--DN--->|  register  |--DACP/DACN/DACZ--> DAC
        +-----------------+        +------------+
                 ^ taps VCM +/- Vref/8
             ref_ladder
```

| file | level | contents |
|---|---|---|
| `cells/bias.sch` | leaf | cascode mirrors from IBIAS, VCMI from a replica of the OTA's input pair |
| `cells/ref_ladder.sch` | leaf | rppd ladder 3:2:3 with decoupled taps |
| `cells/ota.sch` | leaf | PMOS-input folded cascode, switchable class-A second stage with Miller capacitors, SC CMFB on every first-stage unit |
| `cells/comparator.sch` | leaf | StrongARM with equal signal and reference pairs |
| `cells/mdac_caps.sch` | leaf | 64 cap_cmim units and dummies |
| `cells/mdac_switches.sch` | leaf | sampling, DAC, hold and shedding switches |
| `cells/dac_ctrl.sch` | leaf | decision register at the fall of CLK, DAC selects |
| `spice/mdac.spice` | SPICE | OTA, capacitors and switches, CMFB pins joined |
| `spice/pincyc_core.spice` | SPICE | the analog converter with its register |
| `layout/mdac_caps.tcl` | Magic | capacitor array, common centroid with a dummy ring |
| `layout/ota.tcl` | Magic | OTA in rows, input pair and mirrors interleaved with dummies, capacitor column |
| `layout/mdac_switches.tcl` | Magic | switch bank in rows mirrored about its centre line, shared nets as mirrored column pairs |
| `layout/mdac.tcl` | Magic | the MDAC: array over the switch bank, OTA beside it, plate channel and port field |
| `layout/rows.tcl` | Magic | drawing procedures shared by the OTA and the switch bank |

The phase generator (`cells/phase_gen.sch`) is built and has its own
bench, but the converter does not use it yet. The sequencer and the
adder in logic come in a later step. Until then the benches drive the
phases from a schedule
(`benches/phases.py`) through 100 ohm with 1 ns edges straight into the
IP's own gates, and the code is formed in Python
(`pincyc/correction.py`). The MDAC is drawn as one cell that places
the OTA, the switch bank and the capacitor array and wires them. The
converter benches (`convert`, `startup`, `mdac_settle`) simulate its flat
extraction, and `ota_loop` the separate extractions of the OTA, the
switch bank and the array. The bias cell, the reference ladder, the
comparators and `dac_ctrl` are still simulated from their schematics.
The picture below (`doc/mdac_layout.png`, written by `make
doc/mdac_layout.png` with `layout/png.py`) shows the array at the top,
the plate channel, the switch bank with its strap field, and the OTA on
the right.

![MDAC layout](doc/mdac_layout.png)

## 2. Results

Every figure below comes from the whole run of `signoff run
signoff/pincyc.toml` in `.ci/run` on a clean clone, at the sizes and
layout committed here. The source column names
what the bench simulates: "MDAC extracted" is the flat extraction of
the drawn MDAC with the schematics of the bias cell, the reference
ladder, the comparators and `dac_ctrl`, and `ota_loop` reads the
separate extractions of the OTA, the switch bank and the capacitor
array. None comes from the model. The corner
given is the worst of tt, ss_cold, ss_hot and ff_cold, or the only one
where the row is set. Rows that are not met stand in `signoff/pending`
with their reason.

| row | limit | bench | corner | figure | state | source |
|---|---|---|---|---|---|---|
| codes_typical | 2 LSB | convert | tt | 2 LSB | met | MDAC extracted |
| codes_corners | 4 LSB | convert | every corner | 2 LSB | met | MDAC extracted |
| codes_mismatch | 4 LSB | convert, 5 samples | tt, sample 2 | 8 LSB | open | MDAC extracted |
| startup | 4 LSB | startup | tt, ss_cold, ff_cold | 2 LSB | met | MDAC extracted |
| power | 300 uW | convert | tt | 72.5 uW | met | MDAC extracted |
| ota_current_ratio (stretch) | 0.55 | convert | ss_hot | 0.594 | missed | MDAC extracted |
| settling_first_cycle | 0.25 LSB | mdac_settle | ss_hot | 0.157 LSB | met | MDAC extracted |
| ota_phase_margin | 60 deg | ota_loop | ss_cold | 62.7 deg | met | OTA, switches and array extracted |
| ota_cm_phase_margin | 45 deg | ota_loop | ff_cold | 49.3 deg | met | OTA, switches and array extracted |
| output_cm (own) | 30 mV | convert | ss_hot | 28.4 mV | met | MDAC extracted |
| tail_headroom (own) | 100 mV | convert | ss_hot | 402 mV | met | MDAC extracted |
| ota_swing_low (own) | 0.27 V | ota_swing | ss_hot | 0.191 V | met | OTA extracted |
| ota_swing_high (own) | 0.83 V | ota_swing | ss_hot | 0.903 V | met | OTA extracted |
| ota_offset (own) | 0.6 mV sigma | ota_offset, 30 samples | tt | 2.76 mV | open | OTA extracted |

The model, its trim and the phase generator were added after that CI
run. Their figures below come from single-corner runs of `signoff sim
signoff/pincyc.toml` on the same netlists (the bench and corner are
named), not from a whole CI run. The model takes every parameter from
block runs of the flat MDAC extraction and the schematic comparators
made in the same run, and its noise terms are .noise estimates.

| row | limit | bench | corner | figure | state | source |
|---|---|---|---|---|---|---|
| model_agreement | 1 LSB | convert | tt | 1 LSB (14 of 16 codes equal) | met | model against MDAC extracted |
| model_dnl | 95% of draws | model | tt, ss_hot | 100% (tt), 100% (ss_hot) | met at the corners run | model |
| model_sndr | 57 dB | model | tt, ss_hot | 58.94 dB (tt), 58.77 dB (ss_hot) | met at the corners run | model |
| model_inl (stretch) | 1 LSB | model | tt, ss_hot | 0.808 LSB (tt), 0.557 LSB (ss_hot) | met at the corners run | model |
| strobe_early, strobe_late (own) | 150 to 355 ns | phase_gen | every corner | 233.6 ns (ff_cold) to 266.1 ns (ss_cold) | met | schematic |
| phase_gap (own) | 10 ns | phase_gen | ff_cold | 13.3 ns | met | schematic |
| early_lead (own) | 3 ns | phase_gen | ff_cold | 4.34 ns | met | schematic |
| logic_bench | 0 failures | logic | one run | 0 | met | RTL in Icarus |
| logic_reset | 0 outputs | logic | one run | 0 | met | RTL in Icarus |
| flow_violations | 0 | flow | one run | 0 | met | routed |
| flow_setup_slack | 0 ns | flow | slow | 1.427 ns | met | routed and extracted |
| flow_hold_slack | 0 ns | flow | fast | 0.056 ns | met | routed and extracted |
| flow_phase_gates (own) | 0 outputs | flow | slow, fast | 0 | met | routed and extracted |
| flow_phase_skew (own) | 2 ns | flow | slow | 1.233 ns | met | routed and extracted |

The first two sets of the capacitor array are drawn with A/B about
0.5% above one, so the words found on the typical model are trim1 = +28
and trim2 = +11 (`pincyc/typical_trim.json`). The logic and flow
rows come from one run each of their benches. The flow's timing uses
the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a
5% derate. The kit has no slow cold Liberty, so the logic delays of
ss_cold are not timed. The routed load of each input net of
`pincyc_seq` is written by the flow bench to
`spice/pincyc_seq_loads.spice` for the macro.
The drawn MDAC and OTA are clean in DRC and match their schematics in
LVS in `signoff/mdac.toml` and `signoff/ota.toml`. The MDAC covers
169,382 um2 with 8.84 pF of extracted wiring, of which 6.27 pF lie in
the switch bank and 1.60 pF in the array. The settling row of
`signoff/mdac.toml` (0.157 LSB at ss_hot, the same run of the same
netlist) and the phase-margin row of `signoff/ota.toml` stay open until
the bias cell and the other cells of their benches are drawn. The
crossing corners (fast and hot at 1.08 V, and passives against
transistors) are recorded in `doc/crossings.txt` by `make crossings`,
with the leakage run of the converter at ss_hot and at fast and hot
with 1.08 V. There every row is met except the output common mode at
fast and hot with 1.08 V, 31.6 mV against 30 mV, which stands in
`signoff/pending`.

The sixteen codes at tt from the same run follow. Half of the inputs
are decided with the strobe 150 ns after the rise of CLK, the other half
with it at 355 ns. The codes above mid-scale sit 1 to 2 LSB high, a
gain error of the first cycles. These codes were formed without trim
words; the correction now applies the typical words, as the next table
says.

| input (V) | strobe (ns) | code | ideal |
|---|---|---|---|
| -0.4980 | 355 | 2 | 2 |
| -0.4310 | 150 | 71 | 71 |
| -0.3627 | 355 | 141 | 141 |
| -0.2913 | 150 | 214 | 214 |
| -0.2188 | 355 | 288 | 288 |
| -0.1250 | 150 | 385 | 384 |
| -0.1250 | 355 | 385 | 384 |
| -0.0612 | 150 | 450 | 449 |
| +0.0137 | 355 | 527 | 526 |
| +0.0871 | 150 | 602 | 601 |
| +0.1250 | 355 | 641 | 640 |
| +0.1250 | 150 | 641 | 640 |
| +0.1994 | 355 | 718 | 716 |
| +0.2756 | 150 | 796 | 794 |
| +0.3542 | 355 | 876 | 875 |
| +0.4980 | 150 | 1023 | 1022 |

The convert bench prints its CPU time at every run. In that CI run, on
a machine of 8 cores, its sixteen conversions took 2,516 s of CPU at tt,
2,330 s at ss_cold, 2,163 s at ss_hot and 2,849 s at ff_cold, and 2,413
to 2,767 s for each mismatch sample, 22,671 s in all. `startup` took 345
to 409 s a corner. The whole of `.ci/run` took 77 minutes and 30,900 s
of CPU (user and system time of the run). A second whole run of the
same netlists on the same machine took 69 minutes and 27,087 s of CPU,
convert 1,858 to 2,453 s a run and 19,464 s in all, with every code and
figure the same. That machine is slower than
the one of the earlier runs in the design notes: the same `startup` deck
at tt, run alone by `signoff sim` on it while idle, took 310 s, against
170 to 190 s in the earlier CI run on the other machine. The budget is
1,000 s per corner and 10,000 s for the whole of CI, and both stand in
`signoff/pending`. On a machine of 2 cores this CI would run for about
four hours, past its cut at 120 minutes. The conversions run in
parallel, one ngspice thread each, with the KLU solver, which the
coupling capacitance of the extraction makes worth while (design notes
3.5).

## 3. Use

The tools must be on the machine: ngspice, xschem, Magic with the
SG13G2 PDK under `$PDK_ROOT`, GNU make, Python 3 with NumPy and pytest,
and `signoff`, the project's sign-off command.
Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. A
run that ends in `SIGNOFF OPEN` has rows still listed in
`signoff/pending`, each with its reason.

Convert the sixteen DC inputs at the typical corner and print their
codes:

    make convert

Run the tests:

    make test

`.ci/run` installs what it needs, builds the netlists, runs the tests
and runs `signoff run` on every configuration in `signoff/`.

Run the model bench at one corner (its block runs, the trim procedure
and 200 capacitor-mismatch draws), write the typical trim setting from
the model at tt, or run the trim procedure on the transistors at tt and
record the outcome in `doc/trim_transistors.txt`:

    make model CORNER=ss_hot
    make trim-words
    make trim-transistors

The model, the trim procedure and the correction are the Python package
`pincyc`, which imports nothing from the benches. The bench harness (run
folders, deck writers and waveform readers) is the package `benches`.

The crossing corners run outside CI and rewrite `doc/crossings.txt`:

    make crossings

## 4. Documents

`doc/design_review.rst` holds the review findings with the run that
covers each one. `doc/design_notes.rst` keeps every design failure met
so far with its cause and fix. The design follows the capacitor scaling
of *Design of a Low-Power Algorithmic Analog-to-Digital Converter*
(Section 2-3-2 for the four-capacitor stage).
