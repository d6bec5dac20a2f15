.. ----------------------------------------------------------------
.. design_notes.rst : design failures with their cause and fix
.. ----------------------------------------------------------------

===================
pincyc design notes
===================

1. Failures met on the first cut
================================

Each note gives what failed, the cause found and the fix. Figures come
from the schematic netlists at tt unless a corner is named.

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
