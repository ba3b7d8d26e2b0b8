Start testbench
===============

Copies
------

The start testbench (``benches/start.sp``) runs three copies of header, ref, startup and rising in
one 1.6 ms transient. Each copy drives a probe, which is one unit copy of the core current into
800 Mohm and the gate load of 150 units on PB and PC. Every PD net carries the macro's 500 fF of
PD wire, because a bare 1 kohm source let the transient stall at node pd_s 64 ns into the run at tt.

========= ===================================== ================================ =====================================
Copy      Supply, PD and READY                  Initial state                    Figures taken from it
========= ===================================== ================================ =====================================
wake      VDDA at VDD, PD falls at 10 us,       zero-current (PB and PC at VDD)  current at 110 us, alive_us,
          READY rises at 400 us                                                  alive_share_pct, clamp_share_pct,
                                                                                 vr_ut, vr_law_pct, iq_na,
                                                                                 iq_early_na, rising_wake_us
ramp      PD and READY low, VDDA from 0 to VDD  every node at 0                  current at 1.1 ms, alive_ramp_v,
          in 1 ms                                                                alive_ramp_pct
settled   PD low, READY high, VDDA at VDD       conducting (PB at VDD - 0.25 V,  final current, unit_pa
                                                PC at VDD - 0.5 V, LA at 0.2 V)
========= ===================================== ================================ =====================================

wake_pct and ramp_pct are the probe currents of the wake and ramp copies as a share of the settled
copy's probe current at 1.6 ms. They and unit_pa are printed only if the settled copy's current at
1.5 ms is within 0.2% of its value at 1.6 ms. Because the final value does not depend on the other
two copies starting, a core that stays in its zero-current state prints a share near zero and fails
startup_wake or startup_ramp, where it would otherwise print nothing.

alive_share_pct and clamp_share_pct are the wake copy's probe current, as the same share, when ALIVE
rises and 101 us later. The sequencer's reset is released two clock edges after ALIVE and the clamp
ends at count 100, so 101 us after ALIVE is the earliest end of the clamp phase. vr_law_pct is
100·\|vr_ut/ln 2 − 1\|. iq_na is the supply current of ref, startup and rising at 1.6 ms, after READY,
with the probe's unit copy taken off, and iq_early_na the same at 395 us, before READY, so their
difference is the bias of RISING. rising_wake_us is the last fall of RISING after PD falls on the
wake, or 0 if it never rises. alive_ramp_pct is V_R, as a share of its final value, when ALIVE first
rises on the ramp, and it is the trip of the ALIVE detector that the mismatch run below records.
The ALIVE crossings are measured only when ALIVE rises at all, because a failed measure voids the
whole run.

Results
-------

``signoff sim signoff/silretinabias.toml start --corner C``, one run a corner, on the schematic,
commit f0d5b8a. iq_na and iq_early_na are in nA, alive_us and rising_wake_us in us.

========== ======== ======== ======= ======= ======== =============== =============== ============== ===== =========== ==============
Corner     wake_pct ramp_pct vr_ut   unit_pa alive_us alive_share_pct clamp_share_pct alive_ramp_pct iq_na iq_early_na rising_wake_us
========== ======== ======== ======= ======= ======== =============== =============== ============== ===== =========== ==============
tt         101.71   99.80    0.69062 619.1   0.88     1592            101.53          48.4           100.5 135.6       47.1
slow_cold  102.80   98.58    0.69080 470.9   11.38    111.2           101.96          53.3           75.7  102.1       0
fast_hot   100.97   100.36   0.68809 865.9   0.22     4951            100.94          35.2           152.2 202.6       28.5
========== ======== ======== ======= ======= ======== =============== =============== ============== ===== =========== ==============

vr_law_pct is 0.36 at tt, 0.34 at slow_cold and 0.73 at fast_hot, so the vr_law row is missed at
fast_hot. Against tt, vr_ut is 0.03% high at slow_cold and 0.37% low at fast_hot, within the 1% that
the architecture asks. vr_ut moved by up to 0.3% at tt between revisions of the start-up that leave
the reference untouched, which is the size of the error that reltol=1e-4 allows on a V_R of 18 mV
taken as the difference of two nodes near 1.2 V.

On the wake ALIVE now rises while the kick still holds the core above its final current, which is
why alive_share_pct is far above 100 at tt and fast_hot. At slow_cold the kick is weak and ALIVE
comes 11.4 us after PD falls, with the core at 111% of its final current. On the wake RISING is set
while the kick's overshoot relaxes, because the detector sees the falling standing level of its own
diode, and it falls again 30 to 50 us after PD at tt and fast_hot, long before the clamp phase ends.

Mismatch run
------------

``signoff sim signoff/silretinabias.toml start --corner tt --samples 30 -j 2``, 30 fixed seeds, on
the schematic (cells of commit db997dc, which had RISING inside startup with the same devices).
This run is outside CI.

=============== ===== ===== ===== ===== =====
Figure          n     mean  sigma min   max
=============== ===== ===== ===== ===== =====
alive_ramp_pct  29    47.9  3.66  39.5  53.8
alive_us        30    0.888 0.013 0.861 0.910
rising_wake_us  25    46.9  24.0  20.1  105.5
=============== ===== ===== ===== ===== =====

The trip of ALIVE lies at 47.9% of the settled V_R with a sigma of 3.66 points, so the trip at
+3 sigma (58.9%) stays well below the settled current. The nominal trip at the three corners is
given in the table above. wake_pct, ramp_pct and clamp_share_pct are not meaningful in this run,
because the settled copy that gives the final value carries a mismatch draw of its own. They
spread with a sigma near 5 points for that reason alone.

Two failures were seen in the run. Sample 11 stopped with "timestep too small" at node pd_r, in the
ramp copy at 588 us. In samples 3, 5, 10, 21 and 22 RISING rose on the wake and did not fall again
before READY at 400 us. On those dies the comparator's offset exceeds its one-unit margin, so with
a steady supply RISING would hold the count short of N_CLAMP and READY would never rise
(doc/notes/rising.rst, Offset).

Planted fault
-------------

``tests/faults/startup_injector_drain.patch`` puts the drain of the start-up injector (xminj in
``cells/startup.sp``) on VDD instead of VSS. While the kick is armed the injector then ties PC to
the rail, and the wake copy stays in its zero-current state. The settled copy's initial solution
has the kick already latched (kickb at the rail), so the injector is off there and the final value
is still printed. The fault is declared against startup_wake. Its figures below are from the
revision before the hold timer and were not run again.

========== ======== ======== =======
Corner     wake_pct ramp_pct unit_pa
========== ======== ======== =======
tt         0.31     0.35     621.5
slow_cold  0.24     0.24     468.7
fast_hot   3.12     100.01   850.6
========== ======== ======== =======

At fast_hot the ramp copy still reaches its settled current with the fault in place, so
startup_ramp passes there and is not named by the fault. The path that starts it was not traced.
