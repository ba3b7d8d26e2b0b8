Operating point of the dc benches
=================================

Design
------

The dnl and match testbenches take their tap currents from a dc sweep, because
a 62.5 pA tap at code 1 takes milliseconds to settle into its column in a
transient. A dc solution of the self-biased reference is not unique. The
zero-current state satisfies it as well, and ngspice falls back to gmin
stepping, source stepping and finally a short transient when Newton fails, any
of which can end in a starved or half-settled state without an error.

Both testbenches therefore carry a unit copy of the reference (one
``w=1.25u l=4u`` unit with its cascode on PB and PC, into a 0 V source) and a
copy of R_ref (rhigh 20 squares and rsil 35,300 squares) driven by
U_T ln 2 at the run's temperature. The R leg carries 104 unit currents, so the
current in that copy divided by 104 is the unit current that the law predicts at
the corner. A figure is printed only while the unit copy stays within 20% of
that value at every point of the sweep. The log gives both (``unit_pa`` and
``unit_law_pa``).

The reference nodes (PB, PC, LA and the inner nodes D2, RTOP, RMID, NC, NA of
ref) are nodeset near their conducting values at tt.

Match
-----

The match testbench holds the X channel at code 1. Its operating point is found
with BOOST asserted, then a sweep releases BOOST in 32 steps and the taps are
read at the last point. With BOOST low the boost units of each receiver leave
their cascode drains with only the off current of the boost switch, and the
operating point then fails for some seeds.

Newton is given 500 iterations at the operating point and at each sweep step
(``.option itl1=500 itl2=500``). With the default limits, seeds 2, 6, 17 and 30
left Newton for gmin or source stepping, and seed 2 ended in the transient
fallback with the unit copy at 2.48 of its law. A solution reached by source
stepping passes the convergence test about 1% away from the Newton solution in
the unit current and up to 3% in the taps (seed 6 gave taps of 56.80 and
56.90 pA after source stepping and 55.14 and 55.21 pA by Newton). The ratio of
the two taps moves by at most 0.18 percentage points between the two paths.

DNL
---

The dnl testbench starts the same way at code 31, then walks the four channels
down to code 1 together. Between two codes the bits move in a straight line,
32 steps a code, so that each point starts close to the one before. Only whole
codes are kept. Below code 1 the channels go to code 0 one at a time. Each walks
from code 1 to code 0 and back in the same steps while the other three hold
code 1 (sweep points 1 to -1 for X, -1 to -3 for Y, -3 to -5 for W and -5 to
-6 for H), and its code 0 tap is read where it alone is at code 0. The log
gives the highest sweep point at which the unit copy is outside 20% of its law
(``-9`` for none), which locates a failing stretch of the sweep.

At code 0 a channel carries only off current from its DAC output to its tap.
The dist input, the line cascode sources (al0 to alr), the line and the
receiver diode are then held only by off currents, which at slow_cold leave
them with almost no conductance. With one channel in that state every point converges. With two or
more at once Newton fails, gmin and source stepping fail as well, and the
transient fallback ends in the zero-current state of the reference (unit copy
at 0.45 of its law, ALIVE at 0 V). This was seen in decks run outside signoff
on the slow_cold netlist of ``dnl``, each walking from code 1 to code 0 from
an operating point at code 1:

========================================== ======================================
Deck                                       Result
========================================== ======================================
channel X alone                            every point by Newton, tap 0.39 pA at
                                           code 0, unit copy at 1.005 of its law
four channels, X walks, Y, W and H at 1    every point by Newton
two channels walking together              fallbacks from code 0.22
four channels walking together             fallbacks from code 0.53
four together, 1/256 code steps            fallbacks from code 0.45
four together, ``itl2=500``                fallbacks from code 0.59
two together, dump switch on before the    fallbacks from code 0.47
output switch turns off
two together, 1e12 to 1e15 ohm on the      no fallback at 1e12 and 1e15 ohm,
lines, or ``gshunt`` 1e-12 to 1e-14        fallbacks at 1e13 and 1e14 ohm;
                                           no fallback at 1e-12 and 1e-14,
                                           fallbacks at 1e-13
========================================== ======================================

Extra conductance helps only by chance, so none is used. The circuit itself
keeps its state at code 0. A transient of the four channels going from code 1
to code 0 together over 10 us at slow_cold kept the unit copy between 1.0001
and 1.0052 of its law and ALIVE at 1.079 V over 2 ms. At tt, where both
sweeps converge, the X tap at code 0 reads -2.607 pA with all four channels at
code 0 (previous sweep) and -2.611 pA with X alone at code 0, and worst_lsb is
0.04288 against 0.04284.

Results
-------

Both testbenches were run on the schematic with the receivers' boost units,
their cascodes and the pixel copies as one m=15 kit device each. Match was run
with ``signoff sim signoff/silretinabias.toml match --corner tt --samples 30 -j 2
--out build/m`` (seeds 1 to 30).

==== ============ ==== ============ ==== ============
Seed tap_dev_pct  Seed tap_dev_pct  Seed tap_dev_pct
==== ============ ==== ============ ==== ============
1    -3.101       11   -2.310       21   -0.755
2    0.327        12   4.095        22   1.911
3    -2.634       13   1.983        23   -3.633
4    1.843        14   -6.848       24   -1.275
5    -0.487       15   4.564        25   -3.968
6    -0.094       16   2.902        26   -0.576
7    7.552        17   3.635        27   -1.475
8    -6.625       18   -0.092       28   3.395
9    2.668        19   -1.099       29   7.315
10   -6.888       20   5.775        30   2.762
==== ============ ==== ============ ==== ============

The sample sigma is 3.864% against the specification's 4%, so tap_match is met
on the schematic. Every seed stayed within 20% of the law over the whole sweep
(0.92 to 1.17). Seeds 1, 9 and 14 still reach their operating point by source
stepping, so their taps carry the offset described above.

Seed 3 gave taps of 61.64 and 63.98 pA with the nodesets and 61.63 and 63.97 pA
without them at the default tolerances, and 61.62 and 63.97 pA without nodesets
at ``abstol=1e-14 reltol=1e-6 vntol=1e-8``. With ``abstol=1e-14`` alone and the
nodesets, the operating point fell to source stepping and gave 63.31 and
65.72 pA, so abstol was left at its default. At ``reltol=1e-5`` the operating
point of seeds 3 and 6 failed every method and the run was stopped after 120 s.

The dnl testbench was run with ``signoff sim signoff/silretinabias.toml dnl
--corner C --out build/d_C`` at each corner. Newton or gmin stepping solved every
point, none reached source stepping or the transient fallback, and the unit
copy stayed within 0.7% of its law over the sweep.

========== ========= ======= ======= ======== ======== ========
Corner     worst_lsb unit_pa law, pA code 0   code 1   code 31
                                     tap, pA  tap, pA  tap, nA
========== ========= ======= ======= ======== ======== ========
tt         0.0428    631.3   627.3   -2.61    56.62    1.916
slow_cold  0.0494    477.5   475.3   0.39     50.84    1.491
fast_hot   0.1644    885.9   882.7   -31.98   21.93    1.796
========== ========= ======= ======= ======== ======== ========

The taps are those of channel X. The code 0 taps of the four channels agree
within 0.02 pA at every corner.

Open points
-----------

- The dc sweep does not solve two or more channels at code 0 at once at
  slow_cold. Which node stops Newton was not found.
- Seeds 1, 9 and 14 of the match run reach their operating point by source
  stepping and carry an offset of up to 3% in their taps. Their tap ratios
  differ from the Newton path by less than 0.2 percentage points.
- Why source stepping and the Newton path end in two states about 1% apart
  was not found.
- Seed 8 (-6.6%) and seed 7 (7.6%) were not checked against a transient.
