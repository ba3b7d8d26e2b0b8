Start testbench
===============

Copies
------

The start testbench (``benches/start.sp``) runs three copies of header, ref
and startup in one 1.6 ms transient. Each copy drives a probe, which is one
unit copy of the core current into 800 Mohm and the gate load of 150 units on
PB and PC.

========= ===================================== ================================ =====================================
Copy      Supply and PD                         Initial state                    Figures taken from it
========= ===================================== ================================ =====================================
wake      VDDA at VDD, PD falls at 10 us        zero-current (PB and PC at VDD)  current at 110 us, alive_us, vr_ut,
                                                                                 iq_na
ramp      PD low, VDDA from 0 to VDD in 1 ms    every node at 0                  current at 1.1 ms, alive_ramp_v,
                                                                                 alive_ramp_pct
settled   PD low, VDDA at VDD                   conducting (PB at VDD - 0.25 V,  final current, unit_pa
                                                PC at VDD - 0.5 V, LA at 0.2 V)
========= ===================================== ================================ =====================================

wake_pct and ramp_pct are the probe currents of the wake and ramp copies as a
share of the settled copy's probe current at 1.6 ms. They and unit_pa are
printed only if the settled copy's current at 1.5 ms is within 0.2% of its
value at 1.6 ms. Because the final value does not depend on the other two
copies starting, a core that stays in its zero-current state prints a share
near zero and fails startup_wake or startup_ramp, where it would otherwise
print nothing. The ALIVE crossings are measured only when ALIVE rises at all,
because a failed measure voids the whole run.

The settled levels of PB and PC below the rail are 0.21 V and 0.42 V at tt,
0.28 V and 0.58 V at slow_cold, and 0.12 V and 0.22 V at fast_hot, so the
initial state is close at slow_cold and above the final current at the other
two corners. The settled copy's current at 1.5 ms and 1.6 ms agreed to five
digits at every corner.

Results
-------

``signoff sim signoff/silretinabias.toml start --corner C``, one run a corner,
on the schematic.

========== ======== ======== ======= ======= ===== ======== ==============
Corner     wake_pct ramp_pct vr_ut   unit_pa iq_na alive_us alive_ramp_pct
========== ======== ======== ======= ======= ===== ======== ==============
tt         102.30   100.05   0.69195 621.8   101.4 6.7      84.4
slow_cold  102.90   98.34    0.68916 468.8   75.9  102.8    82.6
fast_hot   100.66   100.01   0.68686 861.5   153.2 0.56     68.6
========== ======== ======== ======= ======= ===== ======== ==============

The deck without the settled copy gave the same figures at fast_hot. At tt and
slow_cold the unit current of the unchanged wake copy moved by 0.36% and 0.39%
and its V_R by 18 uV and 16 uV, which moved wake_pct and ramp_pct by at most
0.1 point. The extra copy changes the time steps of the shared transient, and
18 uV is well inside the 120 uV to which reltol=1e-4 converges a node near
1.2 V.

An initial state 0.35 V and 0.7 V below the rail stopped the slow_cold run at
1.04 ms with 'timestep too small' at node pd_r, in the ramp copy. The present
initial state runs at all three corners.

Planted fault
-------------

``tests/faults/startup_injector_drain.patch`` puts the drain of the start-up
injector (xminj in ``cells/startup.sp``) on VDD instead of VSS. While the kick
is armed the injector then ties PC to the rail, and the wake copy stays in its
zero-current state. The settled copy's initial solution has the kick already latched
(kickb at the rail), so the injector is off there and the final value is still
printed. It is 1.3% lower than without the fault at fast_hot, where the
injector's off current flows from VDD into PC. The fault is declared against
startup_wake.

========== ======== ======== =======
Corner     wake_pct ramp_pct unit_pa
========== ======== ======== =======
tt         0.31     0.35     621.5
slow_cold  0.24     0.24     468.7
fast_hot   3.12     100.01   850.6
========== ======== ======== =======

At fast_hot the ramp copy still reaches its settled current with the fault in
place, so startup_ramp passes there and is not named by the fault. The path
that starts it was not traced.
