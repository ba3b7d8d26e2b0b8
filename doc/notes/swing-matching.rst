Swing matching
==============

The swing V_TOP - V_BOT is common to every delay cell of the array, so its mismatch moves every pixel of
a die. Thirty fixed seeds at tt gave sigma(dV)/dV = 1.93% for the first cut. The estimate below takes
sigma(V_T) from the kit's A_VT (3.9 mV um for NMOS, 2.2 mV um for PMOS) and refers each sink's current
error to the swing through n U_T, which cancels against the sink's own n U_T.

============== ================ ============= ======================== ==========
Device         first cut        area          now                      area
============== ================ ============= ======================== ==========
sink bias      0.3/16 um        4.8 um2       2 strings of 2 x 0.6/32  77 um2
top sink       8 x 0.3/16 um    38 um2        16 strings of 2 x 0.6/32 614 um2
bottom sink    2 x 0.3/16 um    9.6 um2       4 strings of 2 x 0.6/32  154 um2
top diode      8/1 um           8 um2         2 x 2 of 8/1             32 um2
bottom diode   8 x 1/1 um       8 um2         2 x 16 of 1/1            32 um2
============== ================ ============= ======================== ==========

The first cut's terms (0.63, 1.26, 0.78 and 0.78 mV) add to 1.79 mV, close to the 1.68 mV that the seeds
gave. Four times the area everywhere gave about 0.89 mV, 1.0% of the 86 mV swing, with the bottom
sink's 0.63 mV the largest term. The sinks and their bias diode are now strings of two 0.6/32 um units
at the former W/L, which brings the sink terms to 0.16 and 0.31 mV and the estimate to 0.66 mV
(0.78%). Every density is unchanged, and the sinks and the bias diode are built alike, so the mirror
ratio does not depend on length.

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

Replica delay budget
--------------------

The 5.17% of the CI run of e86b952 was split by rerunning the rmatch deck of that revision outside
``signoff`` on the same 30 seeds (schematic, tt). A 0 V source in series with the replica's tap gives the
X tap current at the operating point, and V_C is read where OUT crosses half the supply. The delay is
C_D (V_TOP - V_C,trip) / I_sink, so its log deviation splits into the tap, the trip offset
(V_BOT - V_C,trip against the swing), the swing and a remainder, which is the replica's pixel sink
against its column diode with the trigger's latency. The tap was split further by switching the kit's
mismatch off (``mm_ok=0``) in every block but one, on short runs to the operating point.

================================================ ============
Term                                             sigma
================================================ ============
replica delay (reproduces the CI run)            5.17%
X tap current                                    4.39%
  reference, start-up and header only            3.28%
  rx only                                        2.39%
  dist only                                      1.56%
  dac5 only                                      0.87%
pixel sink against column diode, with latency    2.61%
trip offset                                      1.61%
swing                                            1.12%
================================================ ============

The four terms add in quadrature to 5.47%, against 5.35% for the log deviation itself. The reference
alone gives 3.28%, and with ``dist`` and ``dac5`` the blocks outside the replica chain give 3.74%, so
replica_match cannot be met by the replica, the swing, the trigger and the receiver. The reference's
share fits its 2:1 NMOS mirror (``xn1a``, ``xn1b``, ``xn2``, 80 um2 each and one width draw per m=4
instance), whose ratio error enters V_R = U_T ln 2 divided by ln 2.
