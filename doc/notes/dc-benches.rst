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
read at the last point. With BOOST low the fifteen boost units of each receiver
leave their cascode drains with only the off current of the boost switch, and
the operating point then failed for seeds 3 and 7 (singular matrix at
xref.rmid, then a transient fallback). With BOOST asserted the operating point
converges directly, and each release step starts from the one before.

DNL
---

The dnl testbench starts the same way at code 31, then walks the codes down to
0. Between two codes the bits move in a straight line, 32 steps a code, so that
each point starts close to the one before. Only whole codes are kept.

Results
-------

Match was run with ``signoff sim signoff/silretinabias.toml match --corner tt
--samples 30 --out build/m`` (seeds 1 to 30, schematic).

======= ============ ===============================================
Seed    tap_dev_pct  Operating point
======= ============ ===============================================
3       -3.195       dynamic gmin stepping, unit copy 1.00 of the law
7       2.490        dynamic gmin stepping, unit copy 1.08 of the law
8       -11.26       dynamic gmin stepping, unit copy 0.96 of the law
23      none         every fallback failed, transient fallback, unit
                     copy 1.03 to 2.71 of the law, so nothing printed
======= ============ ===============================================

The other 26 seeds lie between -6.5% and +5.8%. Over the 29 seeds with a value
the sample sigma is 3.85% against the specification's 4%. The row has no figure
because seed 23 printed none.

The dnl testbench was run with ``signoff sim signoff/silretinabias.toml dnl
--corner C`` at tt and fast_hot, and at slow_cold outside signoff on the same
deck and models.

========== ========= =========== ======= ======== ============================
Corner     worst_lsb unit_pa     law, pA code 0   Operating point
                                         tap, pA
========== ========= =========== ======= ======== ============================
tt         0.0381    629.3       627.3   -2.9     one gmin stepping
slow_cold  none      475.7       475.3   126.0    fallbacks failed on some code
                                                  steps, unit copy down to 0.45
                                                  of the law
fast_hot   0.1686    882.9       882.7   -33.3    one gmin stepping
========== ========= =========== ======= ======== ============================

At slow_cold the taps read 50.7 pA at code 1, 0.774 nA at code 16 and
1.485 nA at code 31 where the reference conducted. The slow_cold run took
about 600 s.

Open points
-----------

- The dnl sweep at slow_cold still leaves the conducting state on some code
  steps, so the row has no figure there. The failing steps were not located.
- Seed 23 of the match run fails every operating-point method with BOOST
  asserted.
- Seed 3 reached two conducting solutions along two convergence paths (taps
  63.3 and 66.2 pA with the nodesets, 67.4 and 70.6 pA without), so tap currents
  near 60 pA are resolved to a few pA by the default tolerances.
- Seed 8 (-11.3%) was not checked against a transient.
