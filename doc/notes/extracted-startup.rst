Start-up of the extracted core
==============================

The drawn core runs the ``core`` testbench of ``signoff/core.toml``: the reference, the start-up and one X
receiver tile from the zero-current state, the tile unclamped and without BOOST, its tap into a full column,
and the figure is the tap current 100 us after PD falls as a share of its value at 830 us. The reference's
extracted netlist has its 520 PMOS fingers merged by ``layout/merge.py`` (``make extract``), which keeps
every extracted capacitor and cut one run from about 590 s to 9 s.

============================================ ========= ========= =========
core.wake_pct                                tt        slow_cold fast_hot
============================================ ========= ========= =========
schematic (commit 1d1c0e0)                   98.65     93.83     102.86
first drawn core, Magic's own netlists       97.78     8.09      105.34
tracks at 1.5 um in set order (d917ae2)      98.55     73.32     105.40
kick of 192 fF and two units, no capacitor   99.27     79.51     105.89
on primed or sense (this revision)
============================================ ========= ========= =========

The schematic misses at slow_cold because the column takes about 600 us to charge without BOOST, and while
it rises part of the tile's current charges the gates of its 15 pixel copies on TAP.

Cause
-----

On the first drawn start-up every net ran on a Metal3 track at 0.6 um pitch in name order, so each timer
node lay beside another net for most of the cell's width. The extracted netlist gave the following loads,
against the few fF of junctions that the schematic's capacitors were sized against.

=========== ============= ================================================ ===================
Node        schematic cap largest couplings (extracted)                      total (extracted)
=========== ============= ================================================ ===================
kickb       96 fF mim     ru 7.1, kick 6.9, PB 5.5, nor1 4.6, VDD 3.6 fF   47 fF
primed      10 fF mim     sense 13.2, PD 12.8, ru 6.1 fF                   47 fF
sense       20 fF mim     senseb 12.5, LA 7.1 fF                           78 fF
=========== ============= ================================================ ===================

When PD falls the header lifts the rail to VDD within about 100 ns, and every net that follows the rail
coupled kickb up to 0.18 V at slow_cold (0.04 V on the schematic). The injector's gate drive fell by the
same amount, so the core crept up over about 150 us instead of about 5 us. PD falling pushed primed to
-0.18 V, and sense slewed against the Miller load of senseb, so ALIVE came 150 us after PD.

The reference adds 0.83 pF of wiring on PB, 0.52 pF on PC and about 0.5 pF on each of nc and d2, which
slows the loop by less than the kick does. A run with the start-up schematic and the drawn reference and
tile gave ALIVE 10.6 us after PD at slow_cold.

Attempts
--------

Each attempt was a 250 us transient of the core testbench at slow_cold with probes on the start-up, then
the full testbench at three corners where named (extracted, ``build/scratch_core.toml``, not committed).

=================================================== ==========================================================
Change                                              Result
=================================================== ==========================================================
tracks at 1.5 um pitch                              kickb lifted 0.13 V, ALIVE 67 us after PD
and the injector 6/0.5 um instead of 2/0.5 um       no change (65 us), so the injector's width is not the limit;
                                                    reverted
and the kick capacitor 192 fF                       kickb 0.08 V, the core settled about 15 us after PD,
                                                    ALIVE 34 us after PD
and tracks and spines in set order (sense, VSS,     sense to senseb 1.8 fF, primed to PD 5.2 fF, ALIVE 24 us
primed, LA, kickb first, VDD, PD, kick, senseb      after PD
last)
and no capacitor on primed                          ALIVE 21 us after PD
and no capacitor on sense                           ALIVE 15 us after PD, but the full testbench gave 106.4,
                                                    83.2 and 108.3% at tt, slow_cold and fast_hot, because the
                                                    longer kick drove the core 22% over its current at tt and
                                                    it relaxed over 100 us; the schematic start testbench missed
                                                    startup_wake (106.1%), clamp_share (105.0%) and rising_fall
                                                    (15.59 us) at slow_cold
=================================================== ==========================================================

The start-up schematic was then restored, and the layout kept the 1.5 um pitch and the set order, which
cost the cell 5,900 um2. With that layout ALIVE came 41.6 us after PD at slow_cold (d917ae2).

Kick on 192 fF, reverted
------------------------

A kick capacitor of 192 fF cleared by two units lasts as long as 96 fF with one unit, while the coupled
charge lifts kickb half as far, and with no capacitor of its own on primed or sense, whose 30 to 40 fF of
wiring now hold them, the core settled 13 us and ALIVE came 17 us after PD at slow_cold (extracted, commit
c874452). The schematic start and rising testbenches met every row at the three corners with it
(startup_wake 101.66, 103.20, 101.00%, alive_time 0.56, 5.77, 0.14 us, clamp_share 101.51, 102.63,
100.98%, rising_fall 11.89, 14.93, 4.86 us), and core_wake gave 99.27, 79.51 and 105.89%. But the residue
testbench (30 seeds at slow_cold, schematic, with the receiver and reference of commit 36d8395) stopped
with "timestep too small" at node pd_d near 88 us on 2 of the 30 seeds, so this start-up was reverted to
the one of d917ae2.

With the reference at 90% rsil (commit 36d8395) and the start-up of d917ae2, the drawn core gives 97.70,
72.42 and 107.85% at tt, slow_cold and fast_hot. core_wake still misses at slow_cold, where the column's
charge and the slow extracted start hold the tap current low, and at fast_hot, where the tap current is 7.8%
over its final value 100 us after PD. The row stays in ``signoff/pending``.
