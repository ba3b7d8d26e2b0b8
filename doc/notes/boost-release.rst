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
