Centring the delay on the whole macro
=====================================

C_D (cap_cmim) was first centred in the delay bench, where the replica chain runs with its control
signals from ideal sources through 1 kohm. At 26.95 x 26.95 um the delay bench gave 100.07 us at tt, but
the whole-macro wake bench gave 98.52 us, 1.5% short of its typical band of 99 to 101 us.

Cause
-----

A wake run at tt with probes on the replica chain (schematic) shows that every current of the macro runs
about 3% above the delay bench. The reference's PMOS gate sits 0.9 mV further below the switched rail,
the replica tap 0.6 to 1 mV higher, and C_D discharges 3.1% faster between the same levels, while the
swing is within 0.3%. The same run without the sequencer (its CLAMP and BOOST from sources through the
level shifters) gave 98.52 us as well.

Scratch variants of the delay bench, each adding one part of the macro, all stayed within 0.3% of the
delay bench:

=================================================================== ==========
Variant of the delay bench (tt, schematic)                          delay
=================================================================== ==========
as committed at 26.95 um                                            100.07 us
Y and PW DACs and distribution blocks on PB and PC                  100.02 us
X and HYS lines into 16 receivers with their column loads           100.13 us
CLAMP and BOOST through level shifters, 34 more receivers           100.13 us
PD and START through level shifters, DLY_OUT shifter as load        100.02 us
the macro's timing (PD at 10 us, CLAMP 120 us, BOOST 180 us)        100.35 us
=================================================================== ==========

None of these parts raised the currents.

The cause was the start of the wake bench, not the macro. That bench took a DC operating point of the
power-down state, which gmin and source stepping failed to find and the transient fallback settled, and
its transient began from that state. Started from the zero state instead (both supplies ramped from 0 in
10 us with PD high, PD falling 20 us later), the same netlist at C_D = 27.29 um gave 103.12 us with the
sequencer's d_osc clock and 103.13 us with the old analog pulse clock, against 99.93 us from the DC start.
The clock played no part, and the 3.2% came with the DC start. Which node that start left in a wrong state
was not traced further, since no bench of the macro uses it any more.

The remaining offset comes from the replica's history before its first delay. In the delay bench the first
delay after a long idle is longer than the second, and longer the later it starts:

=============================================================== ========== ===========
Delay bench at C_D = 26.87 um (tt, schematic)                   first      second
=============================================================== ========== ===========
DC start, PD at 5 us, first START ends at 260 us                99.525 us  99.469 us
DC start, PD at 5 us, first START ends at 330 us                99.858 us  99.465 us
zero-state start on the wake bench's timing, START ends at 340  99.805 us  99.465 us
wake bench, START ends at 340 us                                100.202 us
=============================================================== ========== ===========

On the wake bench's timing (supplies from 0 in 10 us, PD at 30 us, CLAMP released at 139 us, BOOST at
199 us, START from 330 to 340 us) the delay bench reads 0.40% under the wake bench, within the 0.5% that
the two benches must keep. The delay and hys benches take that timing and start from the zero state.

Centring
--------

The whole macro is the product, so C_D is centred on the wake bench. At 27.15 x 27.15 um, 1.49% more
area, the delay bench gave 101.45 us at tt, but the wake bench, after the fixes of the power-down net
(doc/notes/net-names.rst) and the kick latch below, gave 98.98 us, still short of 99 us. After the zero-state start, the rebuilt trigger and the reworked
receiver, C_D is 26.40 x 26.40 um, and the wake bench gives 100.13 us.

====================================== ============= ============ ======================
C_D                                    delay bench   wake bench   note
====================================== ============= ============ ======================
26.95 um                               100.07 us     98.52 us
27.15 um, with the two fixes           101.45 us     98.98 us
27.29 um, steps capped at 20 ns        102.42 us     99.93 us
26.87 um, zero-state start             99.81 us      100.20 us    first trigger
26.82 um, rebuilt trigger              101.04 us     103.04 us    receiver reworked
26.40 um                               98.16 us      100.13 us    wake steps capped at 50 ns
26.40 um, R_ref 90% rsil               99.88 us      100.14 us    RISING in delay bench
====================================== ============= ============ ======================

All are schematic runs at tt.

At 27.15 um the first delay bench at tt stopped on a time step 14 us after PD fell, as the
start-up's kick latch snapped (node pd named). The latch's pull-up xmkl is now 0.15/6 um instead of
0.15/2 um, so that it snaps over a few microseconds, and the power-down nets of the replica benches carry
the 500 fF of wire that the macro's PD net has. The delay bench at fast_hot stopped at its trip with the
longer xmkl alone and ran through with the wire added.

Side effects of the longer kick pull-up
---------------------------------------

The operating point of the wake bench at slow_cold, taken in power-down, already failed gmin and source
stepping and was found by the transient fallback. With xmkl at 0.15/6 um that fallback no longer
finishes, so the wake bench gives no figure at slow_cold. With xmkl at 0.15/2 um and C_D at 27.15 um the
delay bench stopped on a time step at fast_hot (359 us), which would leave delay_supply unmeasured, so
the longer device stays. At 27.29 um the delay bench stopped at fast_hot on its trip (313 us) with the
resistors' Newton iterates diverging, as in the ramp bench (doc/notes/ramp-stall.rst), and ran through
once the delay and hys benches capped their steps at 20 ns. The dnl bench's first point at slow_cold
needed 500 Newton iterations with the longer xmkl (``.option itl1=500 itl2=500``) and then gives 0.049 LSB.

The rebuilt trigger
-------------------

With the rebuilt trigger (doc/notes/replica-trigger.rst) and the reworked receiver the two benches no
longer agree. At C_D = 26.82 um, both from the zero state on one timing, the delay bench gave 101.04 us
and the wake bench 103.04 us at tt, 2.0% apart against the 0.5% allowed. The wake bench's own delay
taken inside the macro (START's shifted net to the trigger's output, both at half the switched rail) was
102.94 us, so the level shifters at START and DLY_OUT account for 0.1 us of it. C_D is centred on the
wake bench.

Cause of the 2%
---------------

The same probes in both benches at tt (C_D = 26.40 um, R_ref of commit a1468de, schematic), 20 us after
START falls, put the difference in the taps. The replica tap sat 0.54 mV and the HYS tap 1.08 mV lower in
the wake bench, PB sat 0.33 mV nearer the switched rail, and VC fell 1.4% slower, while the swing agreed
within 0.1 mV and the trigger's latency within 0.07 us.

Scratch variants of the delay bench then located it:

======================================================================== ==========
Variant of the delay bench (tt, schematic, R_ref of a1468de)             delay
======================================================================== ==========
as committed                                                             98.16 us
Y and PW DACs and distribution, 32 receivers with their column loads     98.31 us
the same, RISING with READY at 313 us, CLAMP and BOOST at 133, 193 us    99.88 us
the same with CLAMP and BOOST at 139 and 199 us                          99.85 us
RISING cell with READY at 313 us alone                                   99.87 us
RISING cell with READY at 150 us                                         98.24 us
wake bench, START to the trigger's output inside the macro               100.04 us
======================================================================== ==========

The sequencer raises READY 17 us before the wake bench's START, and READY switches off the 57 unit
copies that the RISING cell runs from PB. The reference dips by 0.4% and recovers within about 90 us, but
the replica tap, behind the DAC, the distribution and the receiver's slow gate, stays 1.4% low through the
first delay. The delay bench had no RISING cell. It now carries one with READY at 313 us, the time at
which the sequencer raises it at tt, and reads 0.26% under the wake bench with the old R_ref (99.87 us
against 100.13 us). A START that comes soon after READY therefore gives a first delay about 1.7% longer
than a START after the taps have settled. The delay bench's second delay, 150 us later, shows it as
repeat_pct, 2.02, 2.34 and 1.30% at tt, slow_cold and fast_hot against 0.37, 0.99 and 0.03% before. Moving READY away from
the start of the first delay needs a change of the RISING cell or of the sequencer, not of the replica.
