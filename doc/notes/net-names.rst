Net names of the top level
==========================

Failure
-------

ngspice folds the case of every name, so the internal nets ``pd`` and ``start`` of
``cells/silretinabias.sp`` were the same nodes as the ports PD and START. The PD and START level
shifters therefore had their outputs tied to their inputs. The VDDA-side power-down reached the
header, reference and receivers straight from the VDDD input, with the shifter's output stage
fighting it, and the same held for START. At the corners VDDD equals VDDA, so no bench showed it. It
came to light when a probe of the net inside the macro had no such vector.

Fix
---

The shifted nets are now ``pd_analog``, ``pdb_analog`` and ``start_analog``. The PD shifter drives the
header gate and the PMOS clamps of the reference and start-up (``pdb_analog``), which need the VDDA
level. The NMOS clamps of the cells stay on PD itself, as they were in effect before. With them on the
shifted net, the pd bench at fast_hot drew 412 nA from VDDA, nearly all of it gate current of about
70 um2 of clamp gates at 1.32 V, which the shifter's pull-up then carries. On PD the same current comes
from the PD driver, and the bench prints it apart (``pd_pin_na``, 531 nA at fast_hot, schematic) while
VDDA draws 0.70 nA. PD runs past every receiver, DAC and distribution block, so it carries 500 fF of
estimated wire in the macro, and the benches that drive the replica chain directly
(``benches/include/replica.sp``) give their power-down nets the same load.
