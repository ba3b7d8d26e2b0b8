Replica trigger at fast_hot
===========================

Design
------

``cist`` compares the sense current (a PMOS stack with its gate on VC) with a reference current (the same
stack with its gate on VBOT) at the sense node, which an NMOS sink mirrored from the reference diode pulls
down. A PMOS pair then compares the sense node with the reference diode's own node nd. At the trip the sense
node sits at nd, so the sink runs at the diode's V_GS and V_DS and copies its current exactly, even where
both devices are in triode at fast_hot. Leakage of the two NMOS devices cancels, and the PMOS pair leaks
about a hundredth as much as an NMOS of the same size. The pair's output drives a 16 x 0.15/1 um NMOS
stack against four units, and the output inverters follow.

Once tripped, the sense node and the pair's output rise only to about one PMOS threshold, held by two
PMOS clamps, so the trigger returns within the 10 us START pulse. The reference diode and the sink are
eight strings of two 0.3/8 um units each (38 um2, 33 nA/sq at 5 nA), so that their mismatch stays near
1% of the swing and nd sits as low as the slow_cold trip allows.

The trigger draws 2.5 nA more than the previous cut, for the comparator's tail.

Hysteresis
----------

A copy of the HYS column string has its drain on nd permanently. Its gate is switched from VSS onto the
HYS tap node once HYSON rises, and HYSON is OUTB inverted, so the copy starts to steal from the
reference diode only after OUT has crossed half rail. The trip point then stays at VBOT and only the
return threshold moves. The copy's off leakage (gate at VSS, drain at nd) is the same at every HYS code.

Failed attempts
---------------

Each attempt below was a scratch transient of the delay bench's replica chain with one 10 us START pulse
(schematic, ngspice, cells of commit 0943508 with the changes named).

============================================= =========================================================
Attempt                                       Result and cause
============================================= =========================================================
gain device 8 x 0.15/10 um against 4 units,   fast_hot 77.5 and 74.5 us. The trip moved to 12 and 8 mV
or 4 x 0.15/10 um against 8 units             below VBOT, because the sense node needed 8 us to climb to
                                              the stack's threshold, and with 8 units the output fell
                                              back once the hysteresis switch kicked nd up by 110 mV
gain stack of six copies of the diode unit,   the diode tracked the stack's threshold (+40 mV at every
hysteresis copy parked on VDD                 corner), but the parked drain shared its charge onto nd
                                              when the switch closed, nd rose 57 mV and OUT fell back
the same, copy parked on VSS                  the steering switch's channel charge lifted nd by 70 mV,
                                              and OUT fell back again
copy string fixed on nd, gate switched        the latch held, but slow_cold did not trip within 140 us,
                                              and at fast_hot the sense node, left at 0.78 V by the trip,
                                              took 15 us to return, so OUT stayed high through START
PMOS pair against nd into the inverters       the pair's output cannot rise above its tail node, about
                                              0.4 V at fast_hot, so OUT sat high
PMOS pair, 4 x 0.15/10 um second stage        fast_hot 78.8 us and clean, but at tt the pair's output
                                              and the sense node, both at the rail once tripped, held
                                              OUT high for 8 us after START fell (118.5 us at tt)
============================================= =========================================================

The design above adds the clamps, the 16 x 0.15/1 um second stage and the lower-density diode to the
last attempt.

Latency and centring
--------------------

The trigger now trips after the sense node has charged from about 4 U_T to nd, which takes about 6 us at
tt and 11 us at slow_cold after VC crosses VBOT (scratch runs). C_D is 26.82 x 26.82 um, which puts the
delay bench at 101.82 us at tt.

Figures
-------

From ``signoff sim signoff/silretinabias.toml delay`` on the schematic at commit 45c7e2a:

============================ =========== =========== ===========
Figure                       tt          slow_cold   fast_hot
============================ =========== =========== ===========
delay_us                     101.82      133.59      71.56
ratio to tt                  1           1.312       0.703
repeat_pct                   0.12        0.79        0.03
supply_shift_pct             0.16        1.65        3.64
droop_pct                    -0.27       not printed -1.88
hys_shift_pct (hys bench)    0.13        0.017       0.010
============================ =========== =========== ===========

Before the change hys_shift_pct was 1.90, 0.017 and 2.57% at tt, slow_cold and fast_hot.

slow_cold sits 0.04% inside the specification's 133.65 us, so any later change of the chain must be
checked there first. The bench prints no droop at slow_cold, because the second START pulse at 400 us
comes before the droop window ends. A negative droop is a rise of VC after the sink stops.

With the reworked receiver
--------------------------

The receiver's boost rework (doc/notes/boost-release.rst) removed the copy-switch stack that had leaked
from every tap into its copies at fast_hot. The replica tap rose with it, and the delay bench on the
merged cells, with its zero-state start, gave 101.04, 134.05 and 61.24 us at tt, slow_cold and fast_hot at
C_D = 26.82 um, a fast ratio of 0.606 against 0.703 before. The earlier ratio had therefore leaned on that
leak, which lengthened the fast_hot delay. The product R_ref C_D alone gives about 0.72, so part of the
chain still shortens the fast delay by about 15%, and delay_spread was missed at fast_hot again. That part
is the drain leakage of the replica's pixel sink (below).

Spread at fast_hot
------------------

A scratch copy of the delay bench with 0 V meters in series with the replica's pixel sink, its column
diode and R_ref (cells of commit a1468de, schematic, first delay) splits the delay as follows. C_D is taken
from the sink current and the slope of VC 20 to 40 us after START falls.

============================================= =========== =========== ===========
Probe                                         tt          slow_cold   fast_hot
============================================= =========== =========== ===========
R_ref current                                 65.33 nA    49.04 nA    91.82 nA
replica tap into the column diode             0.987 nA    0.768 nA    1.226 nA
pixel sink                                    1.015 nA    0.781 nA    1.782 nA
sink against column diode                     1.028       1.017       1.453
swing                                         86.5 mV     79.2 mV     98.0 mV
C_D from sink current and slope               1.082 pF    1.185 pF    0.984 pF
START falling to VC crossing VBOT             91.77 us    119.15 us   53.32 us
VC crossing VBOT to OUT                       6.40 us     11.3 us     6.18 us
delay                                         98.16 us    130.41 us   59.50 us
============================================= =========== =========== ===========

The pixel sink carries 0.55 nA more than its column diode at fast_hot, and that is what shortens the fast
delay. The column diode then sits at only 43 mV, where its four devices in series have V_DS well under
3 U_T, while the sink's drain is near 1 V. In a dc run at fast_hot the same 4 x 4 array of pixel devices
with its gates at VSS and its drains at 1.05 V leaks 0.63 nA (18 pA at tt), and with 1.25 nA in the
diode the sink carried 1.79 nA, so the excess is drain leakage of the pixel devices that does not scale
with the tap. The pixels of the array carry the same leak. The tap itself runs 11.6% under its tt share of
the R_ref current at fast_hot (3.6% over at slow_cold), which offsets part of it.

The other candidates were ruled out. C_D from the slope follows the cap corner (0.909 and 1.095 of tt),
so no leakage reaches VC during the ramp beyond the sink. The trigger's latency is 6.2 us at fast_hot
against 6.4 us at tt, a larger share of the fast delay, so it lengthens the fast end rather than shortening
it. The swing follows n U_T within 1%.

R_ref is therefore 90% rsil (rhigh 18.6 um and rsil 18,360 um, 274.7 kohm at 27 C). Its temperature
coefficient of +2560 ppm/K lowers the unit current when hot, against the leak, and rsil's narrower process
spread does the rest. rhigh is kept as the trim section. The delay at tt is unchanged (98.17 us against
98.16 us), and the currents at slow_cold rise by 15%.

============================================================ ==============================================
Attempt (cells of a1468de with the change named)             Result
============================================================ ==============================================
rsil 79% (rhigh 38 um, rsil 15,800 um), scratch probe        tt 96.25 us, fast_hot 64.03 us, a ratio of
                                                             0.665, under the 0.669 that 65.65 us needs
                                                             with the delay bench at 98.2 us
rsil 89.5% (rhigh 19 um, rsil 17,760 um), scratch probe      fast_hot 65.35 us, slow_cold 115.06 us, with
                                                             R_ref 2.7% under its old value at 27 C
rsil 90% at the old R_ref, signoff delay bench at 14b3af9    tt 98.17, slow_cold 117.82, fast_hot 66.81 us,
                                                             kept
============================================================ ==============================================

With 90% rsil and the RISING cell in the delay and hys benches (doc/notes/delay-centring.rst), from
``signoff sim signoff/silretinabias.toml BENCH --corner C`` on the schematic (wake bench at commit 14b3af9,
delay and hys benches at commit 1e30b1e):

============================ =========== =========== ===========
Figure                       tt          slow_cold   fast_hot
============================ =========== =========== ===========
wake delay_us                100.14      119.45      67.81
delay bench delay_us         99.88       119.44      67.80
ratio to tt (wake)           1           1.193       0.677
supply_shift_pct             0.24        0.44        3.95
repeat_pct                   2.02        2.34        1.30
droop_pct                    -0.27       not printed -2.04
hys_shift_pct                0.16        0.12        0.009
settle_wake_us               163.2       174.1       162.2
============================ =========== =========== ===========

Start, stab, iq and dnl do not use the replica benches and ran on the change of R_ref alone (commit
14b3af9): vr_law_pct 0.002, 0.230 and 0.689 at tt, slow_cold and fast_hot, alive_us 0.90, 11.36 and
0.22, clamp_share_pct 101.49, 101.15 and 101.26, pm_deg 180 at every corner, iq 0.459 uA at tt, and dnl
0.282 LSB at fast_hot (0.246 before). The match bench gave tap_match 2.97% at tt, and the rmatch bench
replica_match 5.19% and swing_match 1.13% (5.17% and 1.12% before).

Two figures moved the wrong way. droop_pct at fast_hot is -2.04, against -1.95 before and a 2% target.
The leak into VC after the stop, measured with meters on each device at VC (scratch, fast_hot), is 11.0
pA from VTOP through the two off reset switches, 6.5 pA of gate current from the sense stack and 0.7 pA
through the stopped sink switch. The lower unit current leaves VTOP 4 mV nearer the rail, and the reset
switches' leak rose by 10%. The bench scales the rise by a fixed 1.05 pF and 1 nA, and C_D is 0.98 pF at
fast_hot, so the leak is 1.7% of the 1.06 nA tap. Cutting the reset switches' leak in rdly is the
candidate for the margin, and was not tried.

repeat_pct now includes the READY transient (doc/notes/delay-centring.rst). Before the bench change it
was 0.99% at slow_cold with 90% rsil, against 1.14% with 45%.

The fast end now leans on the tap's 11.6% shortfall at fast_hot. A receiver that delivers its full share
there would shorten the fast delay by an estimated 8% again, so the two must be changed together.
