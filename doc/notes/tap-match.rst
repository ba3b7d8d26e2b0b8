Tap matching at code 1
======================

The tap mismatch at code 1 comes from the ``dist`` output device of each line and from the receiver's
diode and output unit. The receiver now draws every unit from 0.3/20 fingers (output 12 um2, diode
60 um2) and the ``dist`` output is 0.3/120 (36 um2), which the plan's matching budget gives as about 3%.

Failure
-------

``match`` at tt gave a sigma of 4.16% over 30 seeds for ``tap_dev_pct`` (schematic, 0943508). Two scratch
runs of the same 30 seeds, with the kit's mismatch switched off (``mm_ok=0``) in one block at a time, split
it as follows.

==================================== ============
Mismatch drawn in                    sigma (%)
==================================== ============
every device                         4.16
every device but ``dist``            3.00
every device but ``rx``              2.36
==================================== ============

The receiver gave more than its unit areas account for (about 2.2%). At code 1 the tap is 62.5 pA, and
the off leak of the former 0.15/5 and 0.15/10 copy stack, a few pA at tt from devices of 0.75 and 1.5 um2,
varied from receiver to receiver by several percent of the tap.

Fix
---

The copy switch of minimum-length devices no longer leaks from the tap (doc/notes/boost-release.rst),
and the unit areas are unchanged. ``match`` at tt then gives 3.08% (71cb047, 30 seeds, schematic). The
0.3 um fingers raise the width term of the output unit from 0.67% to 0.94%, which the budget absorbs. Note that a sigma taken from 30
samples carries about 13% of its own uncertainty.

Output unit of four strings
---------------------------

The output unit is now four strings of two 0.3/20 fingers (48 um2 at the W/L of a diode unit), to bring
down the boost residue (doc/notes/boost-release.rst). Its Vt and width terms fall by half, and ``match``
at tt gives 2.36% (7977b60, 30 seeds, schematic, ``signoff sim signoff/silretinabias.toml match --corner
tt``) against 2.97% in the CI run of e86b952. The line carries 36 um2 more PMOS gate per receiver.
