Reference, start-up and header
==============================

Design
------

The reference is a beta multiplier whose pair is PMOS, built from the
distribution's own units (``sg13_lv_pmos w=1.25u l=4u`` with the
``w=1.25u l=1u`` cascode). The diode leg holds 52 units at 625 pA (32.5 nA)
and sets PB and PC. The R leg holds four copies of that stack (208 units)
with their sources on R_ref, so it runs at half the density. The wells sit on
VDD, so V_R = U_T ln 2 with no slope factor. Because the R leg's cascodes also
run at half density, their sources sit V_R below PB and both halves of the
pair see the same V_SD. An NMOS mirror of stacked diodes returns half of the
R leg current (65 nA) to the diode leg. R_ref is rhigh 20 squares in series
with rsil 35,300 squares (90% rsil at 27 C), about 275 kohm. A 45% share would
cancel the two temperature coefficients, but the replica's pixel sink leaks
0.55 nA at fast_hot and shortened the fast delay by 15%. At 90% R_ref has
+2560 ppm/K, so the unit current falls when hot and rises when cold, which
holds the delay's corners (doc/notes/replica-trigger.rst).

The loop comes out on LA (the NMOS diode of the R leg) and LB (the gate of the
2:1 output). The parent ties them and the stability testbench breaks the loop
there.

The start-up arms a kick capacitor low in power-down, and a PMOS pull-down
on PC injects while the kick is low. Only one unit copy of the core current,
gated from PB, charges the capacitor, so the kick cannot end while the core is
off, however low the rail is. Once the kick passes mid-supply it is latched to
the rail, so the injector is fully off in normal operation.

ALIVE is a coarse flag that the core conducts, and the core's settling to 5% is
counted within the clamp phase. It comes from a level detector. Five cascoded
replica units at the diode leg's density feed a node (sense) that four mirror
fingers in series on LA pull down. The fingers carry 6.5 units times
exp(-V_R/U_T), so the sink wins by 1.3 with the core off and loses by 1.54 at
the operating point, and sense rises once V_R passes about 40% of its value.
The replica can only lift sense while its cascodes have headroom. Sense is held
low through LA until a hold timer (primed) has left VSS, because with the core
off the replica and the sink only leak and sense would float. The timer is
about eight units of the core current (one 1.25/0.5 um PMOS on PB) into 10 fF,
reset to LA while PD is high, so it is released a few us after the core
conducts and long before the kick ends. Small capacitors to the rails set
sense, senseb and the hold signal at the start of a supply ramp, while every
device of the start-up is still below threshold.

Results
-------

``signoff sim signoff/silretinabias.toml start --corner C``, on the schematic,
commit f0d5b8a. The full table and the 30-seed run of the ALIVE trip are in
doc/notes/start-bench.rst. alive_us is the time from PD falling to ALIVE, and
clamp_share_pct the unit current 101 us after ALIVE as a share of its final
value.

============ ======== ======== ======= ======= ======== =============== ==============
Corner       wake_pct ramp_pct vr_ut   unit_pa alive_us clamp_share_pct alive_ramp_pct
============ ======== ======== ======= ======= ======== =============== ==============
tt           101.71   99.80    0.69062 619.1   0.88     101.53          48.4
slow_cold    102.80   98.58    0.69080 470.9   11.38    101.96          53.3
fast_hot     100.97   100.36   0.68809 865.9   0.22     100.94          35.2
============ ======== ======== ======= ======= ======== =============== ==============

After READY the start-up cell alone draws 2.86 nA at tt, 1.68 nA at slow_cold
and 14.05 nA at fast_hot, and the rising cell 0.019, 0.007 and 0.16 nA (a
scratch copy of the settled state with each cell on its own 0 V source,
600 us, READY raised at 300 us). Before READY the rising cell draws 35.2,
26.4 and 50.0 nA. The start testbench's iq_na for ref, startup and rising
after READY is 100.5 nA at tt, against 101.3 nA for ref and startup before
the four-finger sink and the hold timer. The loop gain of the reference was
not run again (pm_deg 180 in the revision before). The header drops 2.7 to
3.0 mV at 0.5 uA and leaks 0.22 nA at fast_hot with PD high.

With 90% rsil (commit 14b3af9, schematic) the start bench gave vr_law_pct
0.002, 0.230 and 0.689, alive_us 0.90, 11.36 and 0.22, and clamp_share_pct
101.49, 101.15 and 101.26 at tt, slow_cold and fast_hot. The stability bench
gave a loop gain of 0.590, 0.592 and 0.584 (pm_deg 180).

Open points
-----------

- vr_law_pct at fast_hot rose from 0.73% to 1.05% when the 5 fF wire load of kickb was taken out of the
  start-up schematic (commit 72ac012), and the start testbench gives the same two figures with reltol
  1e-6, so the shift is not numerical. The settled V_R moved by 66 uV and the unit current by 0.7% in the
  wake and ramp copies alike, so some node of the reference or start-up keeps a state from the start-up
  transient at 1.6 ms. The node has not been found. With 90% rsil and the start-up before that change it
  was 0.69%. The fast_hot value stays inside the 1% of tt that the architecture asks.
- The vr_ut result at fast_hot relies on the leakage of the two LA clamps
  offsetting the gate leakage of the R leg's cascodes. The two are different
  mechanisms and only the three signoff corners were run, not the crossings.
- The whole-macro wake and ramp benches were not run with the new start-up
  and RISING.

Attempts
--------

NMOS pair of the first cut
   The first cut ran its NMOS pair at 175 nA/sq (82% of the weak-inversion
   gm/ID). vr_ut was 3.7% under its law at slow_cold and 9.2% over at
   fast_hot. Taking the lv NMOS to 20 nA/sq puts its V_GS near 20 mV at
   fast_hot. The pair is now PMOS, at 2 nA/sq, a hundred times above the PMOS
   leakage floor. The NMOS mirror that replaces the PMOS mirror only has to
   copy, and stacked diodes give it the diode's V_DS.

Probe load forward-biased into the rail
   The start testbench's unit copy had its drain on a fixed 0.5 V. At the start
   of the ramp that drain forward-biased into the still-low rail and held
   VDDA_SW near 0.27 V before VDDA rose, so the ramp did not start from zero.
   The unit copy now drives 800 Mohm to ground.

Detector sink did not track the mirror
   A stack of w=0.5u devices against a w=4u mirror diode gave r = 0.74 at tt,
   0.48 at slow_cold and 1.03 at fast_hot, because the narrow-width shift
   differs by corner. At fast_hot sense never rose. The mirror is now made of
   the same w=0.5u l=40u fingers (two instances of four for the diode, one for
   the output), and the sink is nine of them at l=80u in series. r is then
   0.87, 0.97 and 0.75 (scratch transient with a fixed supply), so the
   trip still moves with the corner.

Off NMOS leakage at fast_hot
   An off lv NMOS leaks 1 to 3 nA at fast_hot whatever its length (0.15/10 um
   leaks 0.98 nA, 0.15/0.5 um 2.2 nA, measured drain to source). The sense
   reset and the kick reset therefore held sense low, and each time the kick
   leaked back down the injector fired again. The core ran a relaxation
   oscillation at fast_hot, with vr_ut 0.954. Both resets now have their source
   on LA, which sits near 0.15 V while the core runs, and they leak about 15 pA.
   The NMOS clamps on LA leak 1 nA each at fast_hot. A half clamp on the
   output drain (na) returns the same share to the diode leg, so the 2:1
   ratio is kept.

Law error at fast_hot
   With the clamps balanced, vr_ut was still 4.2% high at fast_hot. Two causes
   were found in a scratch transient with device currents. The first is that
   the mirror output ran 0.9% high, because the output's cascode (0.9 V of
   V_DS) and the diode's cascode differ in DIBL while the mirror's V_DS was
   only 4.3 U_T. The mirror density was doubled to 650 nA/sq. The second is
   that the R leg's PMOS cascodes carry gate-to-drain tunnelling and
   gate-induced drain leakage of about 0.4 nA and 0.5 nA from PC into NC. The
   tunnelling was measured on 208 cascode units at fast_hot: 0.69 nA with the
   drain at 0.1 V and 0.13 nA at 0.7 V, against a gate at 1.09 V. This current
   bypasses R_ref and adds to the NMOS diode. The NMOS cascodes were made
   weaker (0.5/40 um) to lift NC from 0.23 V to 0.45 V. Together these
   changes brought the error to 2.1%. Closing the rest needs NC nearer to PC
   at fast_hot without starving the R leg at slow_cold, where PC - NC is
   already negative.

Sense at mid-rail
   With r near 1 the replica unit barely wins, and sense rested at 0.83 V of
   1.32 V at fast_hot with 0.2 uA through the sense inverter. A pull-up from
   sense to VDD, gated by senseb, latched sense high at the start of a supply
   ramp before the core ran. The kick was cleared and the core never started,
   even at tt. The feedback device now bypasses only the replica cascode (from
   ru to sense), so it passes no more than the replica unit's current and
   cannot hold sense high while the core is off.

Detector on the ramp
   On the ramp the 9-device sink stack has 360 um2 of gate on LA. While LA
   rises its top device carries 13 pA against 173 pA in its bottom device,
   because the stack's own nodes are still charging. Sense therefore rises
   early. This is not fixed yet. A sink of less gate area, or a delay on the
   rising edge of ALIVE matched to the stack, are the candidates.

Kick cleared by the detector
   With the kick cleared by the level detector, the core did not start on the
   1 ms ramp at slow_cold (ramp_pct not printed, 86 fA at the end of the
   record). At a rail of 0.3 V sense floated above the inverter threshold, the
   kick was cleared before the core could run, and nothing armed it again. On
   the wake the detector tripped at 44% of V_R, 9 us after PD fell, and the
   core crept up from 66% with a time constant near 80 us (wake_pct 83.0).
   The kick capacitor is now charged by a unit copy of the core current alone.
   That gave wake_pct 100.3 and ramp_pct 98.1 at slow_cold on the first run.

Injector left on by its own off current
   With the unit alone, kickb settled at 1.108 V of 1.32 V at fast_hot, where
   the injector's off current equals the unit, so about a unit went on flowing
   out of PC. The kick is now latched to the rail past mid-supply.

Unit count on the kick
   Four units on the kick capacitor ended the kick before the core was up at
   slow_cold (wake_pct 89.6, ramp_pct 72 in a scratch transient), and halving
   the capacitor to 49 fF gave ramp_pct 84.6 at slow_cold and left ALIVE low on
   the tt ramp. Both were reverted to one unit on 96 fF. The injector was
   widened to 2/0.5 um, because at slow_cold PC sits only just above its
   threshold and the 0.5/1 um injector gave little current there.

Sense at mid-rail and supply current at fast_hot
   The 362 nA at fast_hot came from the sense inverter. Sense rested at 0.835 V
   of 1.32 V, where the sink stack and the replica unit balanced, and the
   inverter drew about 0.2 uA. With the new detector sense still rested 0.3 V
   below the rail, with 24 nA through the inverter, until the NMOS of the
   inverter was made small (0.15/0.3 um). The supply current of ref and
   start-up is now 153 nA at fast_hot.

ALIVE at a rail of 0.2 to 0.5 V
   On the slow_cold ramp the header lifts VDDA_SW from 0.05 to 0.3 V within
   50 us, and junction coupling took sense and ALIVE up with it while every
   device was below threshold (a glitch of ALIVE at 0.31 V of VDDA). The
   capacitors on sense, senseb and the hold signal removed it. At fast_hot the
   off current of the inverter's NMOS beat its 0.15/2 um PMOS at a rail of
   0.33 V, so ALIVE rose at 22% of V_R. The PMOS is now 0.3/0.5 um. With four
   units against four fingers the detector then tripped at 46% on the fast_hot
   ramp, because the sink stack is not yet saturated at the inverter
   threshold, so the ratio was moved to five units against three fingers
   (68.6%). A 0.15/0.15 um cascode bypass made the snap of sense so fast that
   the transient stopped with 'timestep too small' on the slow_cold ramp, so
   the bypass is 0.15/2 um.

Clamp balance
   The clamp on NA returned half of the LA clamps' leakage to the diode leg.
   Without it, the LA clamps take about as much from the R leg's diode as the
   cascode gate leakage adds, and vr_ut at fast_hot went from 2.25% above its
   tt value to 0.64% below (0.70760 to 0.68686, with tt at 0.69127). NA is no
   longer clamped in power-down, and the wake from PD still meets its row at
   every corner.

ALIVE after 103 us at slow_cold
   The hold on sense was released only once the single kick unit had charged
   the 96 fF kick capacitor to the hold threshold, about 90 us after PD fell at
   slow_cold, and sense then took about 15 us more to slew, because five
   replica units beat three sink fingers by only 0.67 unit. The hold now comes
   from its own timer of eight units on 10 fF, and the sink has four fingers
   (a trip near 40% and 1.75 units of net current), which gave 11.4 us at
   slow_cold. The fourth finger also takes 1.1 units out of the detector's
   standing current.

Faster sense snap on the ramp
   With the larger net current the sense bypass xmfb (0.15/2 um) snapped fast
   enough that the rising testbench stopped with 'timestep too small' at node
   pd at slow_cold, 916 us, where ALIVE trips on the ramp. A 0.15/4 um bypass
   alone did not remove it. The 500 fF PD wire of the macro in the testbenches
   did.
