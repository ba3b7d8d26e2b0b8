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
copy of R_ref (rhigh 102 squares and rsil 18,400 squares) driven by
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

The dnl testbench starts the same way at code 31, then walks the codes down to
0. Between two codes the bits move in a straight line, 32 steps a code, so that
each point starts close to the one before. Only whole codes are kept. The log
gives the highest sweep point at which the unit copy is outside 20% of its law
(``-1`` for none), which locates a failing stretch of the sweep.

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
--corner C -j 1 --out build/d_C`` at each corner.

========== ========= ======= ======= ======== =============================
Corner     worst_lsb unit_pa law, pA code 0   Operating point
                                     tap, pA
========== ========= ======= ======= ======== =============================
tt         0.0384    629.5   627.3   -2.9     one gmin stepping
slow_cold  none      475.8   475.3   121.9    fallbacks failed from code
                                              0.44 down, unit copy 0.45
                                              of the law
fast_hot   0.1663    882.2   882.7   -31.6    gmin stepping
========== ========= ======= ======= ======== =============================

At slow_cold the taps read 50.6 pA at code 1, 0.774 nA at code 16 and
1.485 nA at code 31, where the reference conducted. Down to code 0.47 the unit
copy stayed within 20% of its law (within 2% in the run with raised iteration
limits below). Every point from code 0.44 to 0 failed Newton and the gmin and
source stepping, ended in the transient fallback, and left the unit copy at
0.45 to 0.49 of its law with ALIVE at 0 V. The same stretch failed with
``.option itl1=500 itl2=500`` on the full deck (a 25 minute run). It also
failed with ``.option gshunt=1e-15`` and with nodesets on the startup latches
(kickb, kick, armed, sense, senseb and ALIVE at their running levels), both
run outside signoff on a copy of the deck whose bits stay at code 1 until the
last 32 steps. The slow_cold run takes about 7 minutes.

Three shorter decks were run at slow_cold outside signoff, on the netlist of
the signoff run:

- A walk from code 1 to 0 in 32 steps, its operating point found at code 1
  with BOOST low (by dynamic gmin stepping, unit copy at 1.0016 of its law).
  It fails at exactly the same point as the full sweep. The unit copy stays at
  1.0016 down to code 0.47 and drops to 0.46 to 0.49 from code 0.44. Over the
  same stretch the DAC output of channel x (the dist input diode) falls from
  0.172 V at code 1 to 0.151 V at code 0.5 and 0.099 V at code 0.47, so the
  failure sets in as the input diode of dist loses the last of its current.
  The 33 points took 8 minutes, almost all of it in the fallbacks.
- An operating point found directly at code 0 with BOOST asserted, followed by
  a sweep that releases BOOST, as at code 31. The operating point at code 0
  already failed Newton, gmin and source stepping and ended in the transient
  fallback, and so did every following step. The run was stopped after
  10 minutes, before its state was printed.
- An operating point at code 0 with BOOST low and ``.option gshunt=1e-12``.
  It also failed every method down to the transient fallback.

A separate route to code 0 therefore does not help, because the code 0 point
itself defeats Newton at slow_cold, whether it is reached by a walk or solved
from the nodesets. Finer steps near code 0, a tighter abstol and a hold on the
ALIVE latch were not run, and the dnl deck is unchanged.

Open points
-----------

- The dnl sweep at slow_cold loses the conducting state between code 0.47 and
  code 0.44, as every DAC output falls to its off current, so the row has no
  figure there. A code 0 point solved on its own fails in the same way, and
  the node that stops Newton was not identified.
- Seeds 1, 9 and 14 of the match run reach their operating point by source
  stepping and carry an offset of up to 3% in their taps. Their tap ratios
  differ from the Newton path by less than 0.2 percentage points.
- Why source stepping and the Newton path end in two states about 1% apart
  was not found.
- Seed 8 (-6.6%) and seed 7 (7.6%) were not checked against a transient.
