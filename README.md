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
         |     | cascode,  |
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
| `cells/bias.sch` | leaf | cascode mirrors from IBIAS, VCMI replica with decoupling |
| `cells/ref_ladder.sch` | leaf | rppd ladder 3:2:3 with decoupled taps |
| `cells/ota.sch` | leaf | PMOS-input folded cascode, SC CMFB, switchable bias units |
| `cells/comparator.sch` | leaf | StrongARM with equal signal and reference pairs |
| `cells/mdac_caps.sch` | leaf | 64 cap_cmim units and dummies |
| `cells/mdac_switches.sch` | leaf | sampling, DAC, hold and shedding switches |
| `cells/dac_ctrl.sch` | leaf | decision register at the fall of CLK, DAC selects |
| `spice/mdac.spice` | SPICE | OTA, capacitors and switches |
| `spice/pincyc_core.spice` | SPICE | the analog converter with its register |

The sequencer, the phase generator and the adder in logic come in a
later step. Until then the benches drive the phases from a schedule
(`pincyc/phases.py`) through 100 ohm into kit buffers, and the code is
formed in Python (`pincyc/correction.py`).

## 2. Results

RESULTS_TABLE

## 3. Use

The tools must be on the machine: ngspice, xschem, GNU make, Python 3
with NumPy and pytest, and `signoff`, the project's sign-off command.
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

## 4. Documents

`doc/design_review.rst` holds the review findings with the run that
covers each one. `doc/design_notes.rst` keeps every design failure met
so far with its cause and fix. The design follows the capacitor scaling
of *Design of a Low-Power Algorithmic Analog-to-Digital Converter*
(Section 2-3-2 for the four-capacitor stage).
