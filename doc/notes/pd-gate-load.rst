Power-down gate load
====================

While PD is high, every NMOS clamp whose gate is on PD has an inverted channel under 1.32 V at
fast_hot, and the lv card's gate tunnelling draws that current from the PD driver. Each receiver has one
such device, the pull-down of the local inverter that makes ``pdb`` for the line clamp.

Failure
-------

The pd bench at fast_hot gave 531 nA into the PD pin (``pd_pin_na``, schematic, CI run of 25b3db5),
against about 150 nA that the plan allows. A scratch operating point of bare devices at fast_hot, gate
at 1.32 V and channel at VSS, gives the gate currents below. The off leak is taken with the gate at VSS
and the drain at 1.32 V, as in normal operation.

============================ ================ ================= ===============
Device                       gate current     off leak          off leak at tt
============================ ================ ================= ===============
NMOS 0.15/10 (former xpdn)   10.9 nA          1.1 nA            26.9 pA
NMOS 0.15/2                  2.23 nA          3.0 nA            47.9 pA
NMOS 0.15/0.5                0.49 nA          3.3 nA            36.0 pA
NMOS 0.15/0.13               9.0 pA           0.29 nA           3.3 pA
four NMOS 0.15/0.13 stacked  36 pA            37 pA             0.42 pA
PMOS 0.3/1 (xpdp), rail low  2.7 pA           not applicable    not applicable
============================ ================ ================= ===============

The minimum-length device has the higher threshold of the short channel, so it is better on both counts
than any longer one of the same width.

Fix
---

``xpdn`` in ``cells/rx.sp`` is one 0.15/0.13 device. A receiver then draws about 12 pA from PD at fast_hot
(``xpdn`` and ``xpdp``), and its inverter leaks 0.29 nA from the switched rail while PD is low, against
1.1 nA before (3.3 pA against 26.9 pA at tt, so the quiescent current falls by about 0.85 nA over the 36
receivers).

===================================================== ============== ===========
Cells                                                 pd_pin_na      vdda_na
===================================================== ============== ===========
rx and dist with 0.15/10 clamps (25b3db5)             531            0.70
rx with 0.15/0.13, dist with 0.15/10 (71cb047)        161.3          0.70
rx and dist with 0.15/0.13 (not kept)                 117.7          0.70
===================================================== ============== ===========

All rows are from the pd bench at fast_hot on the schematic. The PD pin fell by 369.7 nA, or 10.3 nA a
receiver. The rest of the 161.3 nA flows through the 0.15/10 clamps of ``dist``, ``dac5`` and the
reference's LA node and through the pull-downs of the PD level shifter.

Attempts that were not kept
---------------------------

A stack of four 0.15/0.13 devices in the receiver and in ``dist``, and a single 0.15/0.13 device for the
``NC`` clamp of ``dist``, each left the dnl sweep at slow_cold without an operating point at its first
point (boost on, code 32). Gmin and source stepping failed, the transient fallback ended with ALIVE low
and the unit copy at 0.46 of its law, and the bench voided its figure, although every later point of
the sweep followed the law and gave 0.050 LSB. The sweep converged with the same cells when every node
was given a nodeset from a converged operating point at slow_cold, but not with the nodesets of the
channels or of the reference, start-up and DACs alone, so none of these was kept. The clamp of ``dist``
is therefore still 0.15/10. With the minimum-length clamp in ``dist`` as well, dnl at fast_hot read
0.100 LSB against 0.247, because the 0.15/10 clamp leaks about 1 nA of the 1.25 nA that biases ``NC`` and
the cascodes lose headroom at code 31 (tap at code 31 of 2.507 nA against 2.162 nA).
