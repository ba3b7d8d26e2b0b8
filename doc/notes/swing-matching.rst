Swing matching
==============

The swing V_TOP - V_BOT is common to every delay cell of the array, so its mismatch moves every pixel of
a die. Thirty fixed seeds at tt gave sigma(dV)/dV = 1.93% for the first cut. The estimate below takes
sigma(V_T) from the kit's A_VT (3.9 mV um for NMOS, 2.2 mV um for PMOS) and refers each sink's current
error to the swing through n U_T, which cancels against the sink's own n U_T.

============== ================ ============= ============== =============
Device         first cut        area          now            area
============== ================ ============= ============== =============
top sink       8 x 0.3/16 um    38 um2        8 x 0.6/32 um  154 um2
bottom sink    2 x 0.3/16 um    9.6 um2       2 x 0.6/32 um  38 um2
top diode      8/1 um           8 um2         2 x 2 of 8/1   32 um2
bottom diode   8 x 1/1 um       8 um2         2 x 16 of 1/1  32 um2
============== ================ ============= ============== =============

The first cut's terms (0.63, 1.26, 0.78 and 0.78 mV) add to 1.79 mV, close to the 1.68 mV that the seeds
gave. Four times the area everywhere gives about 0.89 mV, 1.0% of the 86 mV swing, and the bottom
sink's 0.63 mV is still the largest term. Every density is unchanged, and the sink bias diode is
0.6/32 um like the sinks, so the mirror ratio does not depend on length.

The 30-seed figure is the swing_match row of the rmatch bench, which also gives the replica delay's own
sigma (replica_match).

Failed sizing
-------------

The top diode was first made a string of three 24/1 um segments (W/L 8, 72 um2). In a scratch transient
of the delay bench's chain at tt the swing fell from 85 to 41 mV. A DC run of lone diodes at 20 nA
(tt, schematic) showed why: the string of three 24 um segments and a single 32/4 um device both needed
279 mV of V_SG against 230 mV for one 8/1 um device, while 16/2 um and two strings of two 8/1 um
segments needed 227 and 230 mV. The top diode is therefore two strings of two 8/1 um segments. The
bottom diode as two strings of sixteen 1/1 um segments sits within 3 mV of the first cut at every corner.

The bottom sink was then given twice the unit area again as 2 x 0.85/45 um (77 um2, W/L within 0.7% of
two units). The delay bench moved from 105.07 us at tt and 73.88 us at fast_hot (scratch transient, C_D
27.29 um) to 105.72 us and 70.57 us with C_D at 26.82 um (``signoff sim`` delay, schematic), so the
fast_hot to tt ratio fell from 0.703 to 0.668. A sink of another length than its bias diode changes the
swing from corner to corner, so the bottom sink is back to two 0.6/32 um units.

Mismatch bench
--------------

The rmatch bench takes the replica chain at X code 16 from its operating point with START held, releases
START at 5 us and times one delay, so each seed costs about 37 s of analysis time (1107 s for the 30
seeds at tt, one core). A sample counts only while the reference's unit copy is within 20% of its law.
Both figures are deviations from the same deck without mismatch at tt (101.24 us, 85.32 mV), so their
sigma over the seeds is the sigma in percent of the typical value.

With the sizes above, 29 of the 30 seeds at tt (commit 45c7e2a, schematic) give:

===================== ========== ============
Figure                sigma      limit
===================== ========== ============
replica delay         4.32%      3.5%
swing                 1.07%      1%
===================== ========== ============

Both rows are missed. Seed 20 is rejected, because its operating point puts the reference's unit copy
at 2.05 times its law. The swing and the delay deviations are uncorrelated (r = -0.02), so about 4.2% of
the delay's sigma comes from the X tap, the replica's diode and sink and the trigger, of which the tap
(tap_match gives 4.16% for one tap) is the largest. The swing needs about a quarter more area in its
bottom sink, made of units of the bias diode's own length.
