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

With single-unit sinks and the diodes above, 29 of the 30 seeds at tt (commit 45c7e2a, schematic) gave:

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
replica_match cannot be met by the replica, the swing, the trigger and the receiver. An estimate from the
areas puts most of the reference's share in its 2:1 NMOS mirror (``xn1a``, ``xn1b`` and ``xn2``, 80 um2
each, with one width draw for each m=4 instance), whose ratio error reaches V_R = U_T ln 2 divided by
ln 2. That estimate was not checked by a run.

Attempts
--------

Every row below is ``signoff sim signoff/silretinabias.toml rmatch --corner tt`` on the schematic, 30
seeds, at the revision named. The swing column gives the sigma of ``swing_dev_pct`` and the mean swing.

========== ============================================================ ======== ======== =========
Revision   Change against e86b952                                       replica  swing    mean
========== ============================================================ ======== ======== =========
e86b952    none (CI run)                                                5.17%    1.12%    85.33 mV
bc2f365    replica column diode and pixel sink of 8 x 8 pixel devices   4.67%    1.11%    85.37 mV
3c18620    as bc2f365, trigger reference diode and sink of sixteen      3.95%    1.01%    81.37 mV
           strings of four 0.3/8 units, swing bottom sink of four
           strings of two units
5443f1e    as bc2f365 and the trigger, receiver output unit of four     4.08%    1.01%    85.07 mV
           strings, every swing sink and the bias diode of strings
           of two units
def80b5    receiver output unit and swing sinks as 5443f1e, swing       5.45%    0.49%    85.05 mV
           diodes of four strings, replica and trigger as before
           (first 14 seeds, the run was then stopped)
8ad118e    receiver output unit and swing sinks as 5443f1e, every       3.71%    1.01%    85.00 mV
           other cell as e86b952
========== ============================================================ ======== ======== =========

Both rows are still missed at 8ad118e, the design kept, which holds the rows rerun for it (delay_spread
and delay_supply at tt and slow_cold, tap_match, dnl, hys_shift at tt and slow_cold, boost_residue,
settle_wake and ready_wake), while delay_spread at fast_hot stays missed as before and main_typical needs C_D re-centred (see
below). Its 3.71%
lies well below what the budget above gives for its sizes (about 5.1%, with the receiver's tap term at
about 1.5%), so most of the fall from 5.17% is a different draw of the seeds rather than the design.
The receiver gained six devices a copy, which moves the draws of every device after it. With the
reference at 3.28%, the row needs a reference mirror of larger area (``cells/ref.sp``) before the
replica's own terms can close it.

Each change was also run once without mismatch in the same deck (scratch runs, schematic, mm_ok=0 on
every device), to see how it moves the delay. The figures are the change of the delay against the cells
of e86b952, except the last row, which is against 7977b60.

=============================================== ========== ========== ==========
Change                                          tt         slow_cold  fast_hot
=============================================== ========== ========== ==========
replica diode and sink of 8 x 8                 +3.54%     +2.93%     not run
replica diode of 8 x 8, sink of 4 x 4           +0.79%     +0.56%     not run
trigger reference diode and sink of 16 x 4      +0.83%     +0.92%     not run
swing sinks and bias diode of strings of two    -0.35%     -0.17%     not run
receiver output unit of four strings            -0.62%     -0.61%     not run
all changes of 5443f1e                          +3.28%     +3.04%     not run
swing diodes of four strings                    +0.00%     +0.04%     -0.21%
=============================================== ========== ========== ==========

The replica of 8 x 8 devices lengthens the delay by about 3%. The sink runs at a V_DS near V_C and the
column diode at its own V_GS, and a string of eight gains less from the high V_DS than a string of four,
so the sink's ratio to the diode fell (the cause is inferred from the swing sinks below, not measured
on the replica alone). The delay bench of 5443f1e gave 134.29 us at slow_cold
(first delay, the run was then stopped), beyond the 133.65 us bound, so the replica's diode and sink
and the trigger's reference diode and sink were put back in 7977b60. A replica diode of 8 x 8 against
a sink of 4 x 4 moves the delay less but gives the mirror pair two lengths, so it was not tried further.
The trigger's larger reference lengthened the delay by 0.9% for a trip term that the areas put at about
1.4% against 1.6%, and its cause was not analysed.

The bottom sink of 3c18620 was built of strings of two units against a single-unit bias diode and top
sink. A string carries less than a single unit of the same W/L at the sinks' V_DS, so the bottom current
fell and the swing with it, by 4.6% at tt. Building the bias diode and both sinks as strings of two (from
5443f1e) restores the swing to within 0.4% and keeps the mirror ratio independent of the series count.

The swing stayed at 1.01% with the sinks at four times their area, so the PMOS diodes carry more of
it than the kit's A_VT gives them. In def80b5 the top diode was four strings of four 8/1 segments and the
bottom diode four strings of thirty-two 1/1 segments, each at the former W/L and segment size and four
times the area (128 um2). The swing's sigma fell to 0.49% over the first 14 seeds, but the delay bench
gave 130.26 us at slow_cold against 129.04 us for 7977b60, and two back-to-back delays there differed by
1.71% against 0.45%, although the scratch deck without mismatch had moved the delay by only 0.04%. The
diodes load V_TOP and V_BOT with four times the gate, which the replica's reset disturbs, and a slower
recovery of the swing would explain both figures. That was not checked. The diodes went back to two
strings each in 8ad118e.

Delay bench
~~~~~~~~~~~

``signoff sim signoff/silretinabias.toml delay --corner CORNER`` on the schematic, at the C_D of
e86b952 (26.40 um):

========== ========= ========== ========== ================================
Revision   tt        slow_cold  fast_hot   supply shift (tt, slow, fast)
========== ========= ========== ========== ================================
e86b952    98.16     130.41     59.50      0.20, 0.44, 3.46% (CI run)
3c18620    not run   129.87     not run    first delay only
5443f1e    not run   134.29     not run    first delay only
7977b60    97.11     129.04     59.19      0.17, 0.80, 3.58%
def80b5    not run   130.26     59.13      first delay only
========== ========= ========== ========== ================================

8ad118e has the cells of 7977b60 (one comment differs), so its delay figures are those of 7977b60. The
kept changes shorten the delay by about 1% at tt and slow_cold and by 0.5% at fast_hot, so the slow_cold
to tt ratio is unchanged (1.329) and the fast_hot to tt ratio rises a little (0.606 to 0.610). The
fast_hot delay stays short of 65.65 us, as it was before.

The whole-macro wake (``signoff sim signoff/silretinabias.toml wake --corner CORNER`` on the schematic, tt
at 8ad118e, slow_cold and fast_hot at 161ecd0, which has the same cells) gives:

========== ========== ========== ========== ==============================
Revision   tt         slow_cold  fast_hot   settle_wake (tt, slow, fast)
========== ========== ========== ========== ==============================
e86b952    100.13     132.16     60.54      163.2, 174.1, 162.2 us (CI run)
8ad118e    98.73      130.14     60.11      163.2, 174.1, 162.2 us
========== ========== ========== ========== ==============================

ready_wake keeps 119.8 to 119.9 us of margin at every corner. ``hys`` (161ecd0, schematic) gives
hys_shift of 0.25% at tt and 0.018% at slow_cold, against 0.13% and 0.19% for e86b952, and was not run
at fast_hot. The typical delay of 98.73 us misses
main_typical (99 to 101 us) at the present C_D, so C_D must be re-centred. The slow_cold to tt ratio of
the wake falls from 1.320 to 1.318 and the fast_hot to tt ratio rises from 0.605 to 0.609, so once C_D
is re-centred to 100.13 us at tt the slow_cold delay comes to about 132.0 us and the fast_hot delay to
about 61.0 us (scaled from these runs, not run).
