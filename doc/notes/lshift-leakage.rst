Level shifter leakage
=====================

The level shifter is a cross-coupled pair on VDDH with pull-downs driven from an inverter on VDDL. Each pull-up is a series pair: the cross-coupled PMOS and a PMOS gated by the input on the same side. While a pull-down turns on, its series PMOS sees at most the rail difference (0.24 V) as V_SG, so it conducts little and the pull-down needs no strength ratio over the cross-coupled device. In either static state one pull-down is off with V_DS = VDDH, and one PMOS pair is on with V_SG = VDDH.

What failed
-----------

The first cut had pull-downs of W/L = 1/0.5 um. At fast_hot it drew 7.0 nA (VDDH above VDDL) and 7.8 nA (VDDH below) from VDDH in either state, so the 24 shifters from VDDD to VDDA alone would take about 180 nA against the 20 nA power-down limit of the specification. With VDDH at 1.08 V and VDDL at 1.32 V it also printed no delay, because an output did not reach its full level.

Cause
-----

At fast_hot the lv NMOS leaks in the channel at V_GS = 0 far more than its gate area suggests. A minimum-width device (0.15 um) gave, at V_DS = 1.32 V:

======  ==========  =======
L (um)  one device  stack of four
======  ==========  =======
1       3.7 nA      0.73 nA
2       3.0 nA      0.62 nA
5       1.8 nA      0.39 nA
10      1.1 nA      0.25 nA
======  ==========  =======

A stack behaves about as one device of the summed length, because the long devices have little DIBL. Lengthening is bounded by gate tunnelling of the thin oxide, which at fast_hot is about 3.8 nA/um² for an NMOS at 1.32 V and 0.37 nA/um² for a PMOS. The channel leakage of the off pull-down falls as 1/L and flows from VDDH, while the gate current of the on pull-down rises with L and flows from the input's own driver on VDDL.

Fix
---

The pull-downs are 0.15/40 um, which puts the leakage on VDDH near 0.3 nA and moves about 23 nA of gate current at fast_hot onto VDDL. The pull-ups are small (0.15/0.5 and 0.15/1 um), so their gate current stays in the tens of pA, and the input-gated series devices remove the ratio that a long pull-down would otherwise need. The input inverter's NMOS is 0.15/5 um, where its channel and gate leakage into VDDL are about equal.

Results
-------

benches/lshift.sp, run with the project's options (gear, reltol 1e-4) in a scratch folder. "Above" has VDDH on the other rail (2.4 V − vdd) and VDDL on vdd, "below" the reverse, so slow_cold has a 0.24 V step each way at 1.08 and 1.32 V and fast_hot the same at 1.32 and 1.08 V. Delay is the worst of both outputs and both edges, with 20 fF on each output.

=========  =====  ==========  ==============  =============  ==============  =============
Corner     Case   Delay (ns)  VDDH, in high   VDDH, in low   VDDL, in high   VDDL, in low
=========  =====  ==========  ==============  =============  ==============  =============
tt         both   82.8        27 pA           27 pA          1.6 pA          5.4 nA
slow_cold  above  85.4        6.9 pA          6.9 pA         0.04 pA         0.65 nA
slow_cold  below  97.1        3.1 pA          3.1 pA         0.1 pA          2.0 nA
fast_hot   above  87.9        423 pA          420 pA         82 pA           42.9 nA
fast_hot   below  73.3        527 pA          526 pA         81 pA           16.8 nA
=========  =====  ==========  ==============  =============  ==============  =============

With the input high, the gate current of the on pull-down is drawn from the input source of the bench, not from VDDL. It is of the same size as the VDDL figure with the input low, so in the macro it lands on VDDD for every shifter from VDDD to VDDA.

Budget
------

For a shifter from VDDD to VDDA, VDDA is VDDH, so one shifter draws 0.42 to 0.53 nA of VDDA at fast_hot with its input at either level, and 24 of them about 13 nA of the 20 nA power-down limit. For the one shifter from VDDA to VDDD (DLY_OUT), VDDA is VDDL and carries the gate current of its pull-downs, 17 to 43 nA at fast_hot, which alone exceeds the limit. That shifter needs its own sizing, with short pull-downs (their channel leakage then falls on VDDD) and a small inverter, and is not yet drawn. The VDDD side of 24 shifters is about 0.5 to 1 uA at fast_hot with PD high, which is logic leakage and reported separately.
