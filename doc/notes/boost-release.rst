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

Fix of the landing
------------------

Two changes in ``cells/rx.sp`` bring the landing within 2% at every corner.

The boost units and the copies now meet on a node of their own (``copy``), which reaches the tap
through one switch. During the boost that switch carries only the difference between the boost current
and the copies, and when BOOST falls it takes both off the tap at once, so the order of BOOST and BOOSTB
no longer matters. The switch is a stack of three 0.15/0.13 devices on BOOST in series with one on
CLAMPB, which keeps the boost off the tap while it is clamped. At fast_hot a minimum-length device draws
9 pA of gate current with its gate at VDD, against 10.9 nA for 0.15/10 (scratch operating point of the
bare devices), and the three devices on BOOST hold 0.06 um2 of gate against the 2.25 um2 of the stack
they replace, so little channel charge reaches the column. The copies keep their drains on the tap side
of the switch, so they see the column diode's own drain voltage. A PMOS switch on BOOSTB between the copy
node and ``x`` was tried first: at fast_hot the tap sits near 60 mV, the PMOS cannot conduct there, and the
column ended the boost 31% low.

Every unit of the receiver, diode, output and boost, is now made of 0.3 um fingers (the diode and output
units are two 0.3/20 fingers, the boost units one finger each). In a scratch operating point at the same
W/L a single 0.3/10 device carried 1.02 to 1.08 (tt), 0.84 to 0.97 (slow_cold) and 1.16 to 1.27
(fast_hot) times the current of a 0.6/20 device, while two 0.3/10 fingers in series, two such pairs in
parallel, carried within 0.7% of one 0.3/10 finger. The boost error of the former 0.3/10 units therefore
came from their width.

Release step
~~~~~~~~~~~~

The landing still holds a release step of about -3.5 to -4.4% at every corner. Its size fits the
inversion charge that the 15 copies take from the column when their drain node falls to VSS after the
switch opens (about 0.27 fC a copy at 1 nA for a 20 um channel, an estimate, against about 1.3 mV on the
3 pF column). Because it is systematic, the boost units are 0.3/9.8 rather than 0.3/10, which raises the
boost state by about 2% and centres the landing of the seeded bench below.

========== ========= ========== ========== ============ ========== ==========
Corner     rx        boost_pct  step_pct   landing_pct  settle_us  final (nA)
========== ========= ========== ========== ============ ========== ==========
tt         9ddc1db   +4.54      -4.36      +0.18        170.2      134.2
slow_cold  9ddc1db   +2.40      -3.98      -1.58        170.0      103.7
fast_hot   9ddc1db   +4.04      -3.38      +0.67        170.1      197.7
tt         71cb047   +6.61      -4.54      +2.07        170.3      134.3
slow_cold  71cb047   +4.16      -4.13      +0.04        170.2      103.5
fast_hot   71cb047   +5.22      -3.49      +1.73        170.2      197.7
========== ========= ========== ========== ============ ========== ==========

All rows are from ``colsettle`` on the schematic. The 9ddc1db rows ran without a step cap, the later ones
with the 100 ns cap that the deck now carries, because at tt the uncapped run stalled at 24 us with
'timestep too small' at the PD shifter input. The column enters the 5% band as BOOST falls, so
``settle_us`` is the release time itself (170 us after PD). The tap current at code 16 rose by 1.2% at tt
(``dnl``, 1.0038 nA against 0.9919 nA at 0943508), because the long copy stack no longer leaks from the
tap, and the column's final current by 1.3% (``colsettle``, 134.2 nA against 132.5 nA), which shortens the
replica delay by about the same share. ``dnl`` with the receiver of 71cb047 gives 0.030 (tt), 0.050
(slow_cold) and 0.245 LSB (fast_hot), the last limited by the ``NC`` clamp of ``dist``
(doc/notes/pd-gate-load.rst).

Residue over seeds
~~~~~~~~~~~~~~~~~~

``benches/residue.sp`` runs one receiver and its column at slow_cold with mismatch: the reference, the X
DAC at code 16 and its ``dist``, CLAMP and BOOST through the level shifters with the gate load of the other
35 receivers as capacitors, and a column whose 16 diode devices are separate instances. Its final value is
the flat record end at 600 us (the last 100 us must move by less than 0.5%). Over the 30 fixed seeds of
``boost_residue`` (commit 71cb047, schematic) the landing has a mean of -0.35% and a sigma of 3.04%, so
mean and 3 sigma span -9.46% to +8.77%, and the slowest seed re-enters the 5% band 47.8 us after BOOST
falls. The same seeds with the boost units at 0.3/10 gave a mean of -2.04% and -11.05% to +6.96%. With
the copies and boost units each one kit device of m=15, whose width error is drawn once for the group,
the 16 seeds that finished without a step cap gave a sigma of 3.67% and a mean of -4.24%. A run takes
22 s of CPU on average (30 s at most), 648 s for the 30.

The sigma is close to what the areas give: the boost units against the output unit (45 um2 against
12 um2 of PMOS) and the copies against the column diode (45 um2 against 48 um2 of NMOS) contribute about
2.2% and 2.5%. The bound of 10% therefore holds with little margin, and a larger output unit or more
copies would be needed for more.

On the merged cells
-------------------

In the CI run of revision e86b952 (schematic, residue bench, 30 seeds at slow_cold), with the rebuilt
trigger and the new start-up merged beside the receiver, the landing had a mean of -0.69% and a sigma
of 4.37%, a 3-sigma span of -13.8 to +12.4%, and boost_residue was missed. The receiver's own run on
the same seeds had given a sigma of 3.04%.

Cause
~~~~~

The residue deck of e86b952 was rerun outside ``signoff`` with the same seeds and the kit's mismatch
switched off (``mm_ok=0``) in chosen blocks (schematic, scratch runs at slow_cold).

================================================ ========== ============== ===============
Mismatch drawn in                                seeds      landing mean   landing sigma
================================================ ========== ============== ===============
every device (reproduces the CI run exactly)     30         -0.69%         4.37%
lshift, header, ref, startup, dac5, dist only    13         -0.44%         0.32%
rx and the column only                           21         -0.84%         3.14%
================================================ ========== ============== ===============

The blocks upstream of the receiver move the landing by a third of a percent, although they move the
column's final current by about 5%, because the landing is a ratio taken at one corner and a settled
line. The landing is therefore set by the receiver and its column alone. Its sigma follows from the
areas, with the boost state at 15/16 of the difference between two ratios: the 15 boost units against
the output unit (then 2.3% for the output unit of 12 um2, Vt and width, and 1.1% for the boost units)
and the 15 copies against the 16 column diode devices (2.0% and 1.9%). That gives about 3.5%. The
3.04% and 4.37% are two draws of that sigma. ngspice takes the mismatch of every device from one
sequence, so devices added ahead of the receiver change the numbers that the receiver and the column
receive. The rows above show it: with the upstream mismatch switched off, the receiver and column alone
gave 3.14% where the upstream blocks add only 0.32%, so their draws had moved. Thirty samples carry
about 13% of uncertainty on a sigma, and the two figures lie about one and two standard errors on
either side of 3.5%.

Fix
~~~

The output unit, the largest term, is now four strings of two 0.3/20 fingers (``xoa`` to ``xoh`` in
``cells/rx.sp``). Its W/L is that of a diode unit and its area four times as large (48 um2), which
brings its term from 2.3% to about 1.2%. The boost units, the copies, the diode and the copy switch
are unchanged. A scratch run of the same deck with only this change gave a landing sigma of 3.03%
against 4.00% for the same 17 seeds before it.

========== ======== ============= ============== ============== ======================
Revision   seeds    landing mean  landing sigma  3 sigma span   slowest re-entry
========== ======== ============= ============== ============== ======================
e86b952    30       -0.69%        4.37%          -13.8 to +12.4 not recorded
8f8c74b    30       -1.11%        2.68%          -9.14 to +6.91 37.9 us after BOOST
========== ======== ============= ============== ============== ======================

The 8f8c74b row is ``signoff sim signoff/silretinabias.toml residue --corner slow_cold`` (schematic),
and boost_residue and boost_residue_settle are met there. The residue deck holds none of the cells
changed after 8f8c74b (swing), so the figure holds for the later revisions. The boost state is 2.97%
above the final value on average and the release step -4.08%.

The output strings also raise the tap by a little, so the replica delay falls by 0.6% at tt and at
slow_cold (scratch rmatch deck without mismatch, schematic), and the tap term of the replica delay
falls with the output unit's (doc/notes/swing-matching.rst). The boost units were left at 0.3/9.8,
so the landing mean stays within 1.2% of zero at slow_cold.

Not run
~~~~~~~

With the new output unit (schematic, 161ecd0), ``dnl`` gives 0.029 LSB at tt (X tap 1.0103 nA at code
16), 0.050 LSB at slow_cold and 0.249 LSB at fast_hot (0.246 for e86b952), and the whole-macro wake gives settle_wake of 163.2 us at tt (8ad118e), 174.1 us at slow_cold
and 162.2 us at fast_hot (161ecd0, the same cells), as before, with ready_wake 119.8 to 119.9 us at every
corner. ``colsettle`` was not rerun, so the landing at tt and fast_hot is not confirmed.
