Boost release and the shared cascode bias
=========================================

Failure
-------

The first whole-macro wake at tt with a working sequencer (gear, reltol 1e-5, KLU) gave a replica delay of
106.3 us against the 100.4 us of the delay bench, and every column current at 300 us was still 22% below
its final value. The columns rose to about 159 nA during BOOST, fell to about 96 nA as BOOST fell, and
recovered with a time constant near 100 us.

The delay bench drives CLAMP and BOOST from ideal sources through 1 kohm into two receivers. A scratch deck
that gave the replica chain the macro's control path instead (the CLAMP and BOOST level shifters, and 34
more receivers with their column loads on the same nets) reproduced the failure at tt with a replica delay
of 116.7 us.

Cause
-----

The 15 boost units of each receiver had cascodes on the shared PC. When BOOST fell, the drains of all
540 boost cascodes rose at once and kicked PC by about 60 mV, and PB moved by 16 mV through the reference.
Every mirror of the macro then lost up to 40% of its current, and the reference, which drives PB and PC
with tens of nA, took about 200 us to recover. A 1 pF capacitor from each of PB and PC to the switched rail
did not help (117.1 us). The header drop also steps by about 28 mV when the boost current stops, but PB and
PC follow that step.

Fix
---

The boost units have no cascode (``cells/rx.sp``), because the boost ratio needs no accuracy. The same
scratch deck then gave 100.13 us, and PB and PC stayed within 2 mV of their settled levels through the
release.

Open
----

The BOOSTB net still undershoots to -0.43 V as BOOST falls, from the gate-drain charge of the level
shifter's long pull-down, and the boost current overshoots the column by about 20% before the release.
Neither was changed.

Release through the level shifters
----------------------------------

The whole-macro wake at tt (schematic) still left every column 5% low at 300 us after PD fell, so
``settle_wake`` had no figure. ``benches/colsettle.sp`` now reproduces that release: the reference, four
DACs and dists at code 16, all 36 receivers on BOOST, BOOSTB, CLAMP, CLAMPB, PB and PC, 34 column loads,
and CLAMP and BOOST through ``cells/lshift.sp`` from VDDD sources, released 110 us and 170 us after PD
falls. It prints the column current of x0 just before BOOST falls (``boost_pct``), 2 us after
(``landing_pct``), their difference (``step_pct``), the current 300 us after PD falls (``at300_pct``), all
against the flat record end at 800 us, and the last entry into the 5% band (``settle_us``, from PD).

Causes
~~~~~~

BOOST falls slowly, over about 2 us, because the 0.15/40 pull-down of its shifter drives 36 copy-switch
gates of 2.25 um2, and BOOSTB rises only once BOOST is down to about 0.72 V, because the shifter's
pull-ups are cross-coupled. In this circuit at tt (schematic) the column fell from 156 nA to 132 nA
between 180.0 and 180.76 us while the closed copy switch emptied its channel into it, and to 91.5 nA by
182.1 us while the boost units were already off and the copies still hung on the tap.

The boost state itself is high. A scratch operating point of one receiver with an ideal 5 nA line
current and PC at its level in this circuit gives 1.13 nA (tt) and 13.0 nA (fast_hot) of copy-switch
gate current into the column, and 15.63 nA and 19.25 nA from the boost units against 15 nA. With a
cascode that gives the units about the VDS of ``xo``, they still carry 15.52 nA and 18.2 nA, so the
0.3/10 geometry against the 0.6/20 unit accounts for most of it. At fast_hot the final current is also
low, because the off leak of the 1/100 sq copy stack takes 0.34 nA of the 1 nA tap, so even an exact
boost would end about 18% above it (202 nA against 171 nA of pixel current in the same operating point).
At slow_cold the line and the column are still rising at 180 us, and the column ends the boost below its
final value.

Design tried
~~~~~~~~~~~~

Commit 237d442 fed the boost units into the copies through a cascode on PC placed below their switch,
kept them off while the tap was clamped, put the short tap-side half of the copy switch (0.15/0.3) on
BOOST, which always falls before BOOSTB rises, and gave the long half (0.15/14.7) its own gate,
precharged while clamped, held by a keeper of a quarter unit during the boost and ramped down after
it. The tap is then cut off before the boost units stop, the copy switch carries only the difference
current, and the gate current falls to about the keeper current. PC moved by about 3 mV at the
release.

========== ========== ========== ============ ========== ========== ============
Corner     rx         boost_pct  landing_pct  at300_pct  settle_us  deck option
========== ========== ========== ============ ========== ========== ============
tt         c6d6969    +17.8      -30.7        -4.88      298.4
tt         237d442    +9.2       +2.0         +0.82      170.7      gmin 1e-14
slow_cold  c6d6969    -7.2       -31.7        -6.48      319.2
slow_cold  237d442    -9.9       -15.2        -2.32      249.8      gmin 1e-14
fast_hot   c6d6969    +117.8     +29.5        +1.08      235.1
fast_hot   237d442    +41.0      +30.7        +2.01      256.5      gmin 1e-14
========== ========== ========== ============ ========== ========== ============

All rows come from ``colsettle`` (schematic). The c6d6969 rows were run with the receiver as it stands
at a9d07c3, which is the same. The 237d442 rows needed gmin 1e-14 in the deck, because at slow_cold
the default gmin stalled the time step near 112 us.

The tried design was withdrawn in a9d07c3, because with it ``dnl`` at tt found no operating point and
its sweep stopped near code 0.44. The codes it did reach read about 4 pA higher (60.2 pA at code 1
against 56.6 pA), because the copy path leaked less.

Open
~~~~

At tt the tried design lands within 3% only because a -7.3% release step offsets a +9.2% boost state.
The step comes from the copies themselves. When the long switch opens, the copy node falls from the
column voltage to about -70 mV and back, and the 45 um2 of copy gate on the tap couples that into the
column, while the node between the switch halves reaches -0.21 V and turns the short half on. Three
changes remain to be tried:

* boost units whose geometry follows the output unit, which costs line gate area (design review, finding 20);
* a longer copy stack against the fast_hot leak, now that the keeper rather than the gate area sets
  the gate current, which moves the ``dnl`` taps at low codes;
* disconnecting the copies at their gates as well, so that their channel charge does not return
  through the tap.

Two local CMOS inverters on BOOSTB per receiver, tried for the copy-switch gates, pulled the switched
rail down by 110 mV (tt) to 200 mV (fast_hot) at the edge through the header, and PC with it, from
their crossover current in 36 receivers at once.
