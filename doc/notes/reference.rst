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
R leg current (65 nA) to the diode leg. R_ref is rhigh 102 squares in series
with rsil 18,400 squares (45% rsil at 27 C), about 276 kohm.

The loop comes out on LA (the NMOS diode of the R leg) and LB (the gate of the
2:1 output). The parent ties them and the stability testbench breaks the loop
there.

The start-up arms a kick capacitor low in power-down. A PMOS pull-down on PC
injects until a level detector trips. The detector compares a cascoded
replica unit (density J1 at PB) with a sink of narrow devices gated from LA,
which carries the R leg current. Their ratio is 2 r exp(-V_R/U_T), so the
trip follows V_R, and with it the core current, rather than a fixed ratio.

Results
-------

``signoff sim signoff/silretinabias.toml start --corner C`` and ``stab``, on the
schematic. The wake and ramp rows are the locked startup_wake and
startup_ramp rows. vr_ut is V_R over kT/q at the corner temperature, taken
1.6 ms into the wake record.

============ ========= ========= ========= =========== ======== ======
Corner       wake_pct  ramp_pct  vr_ut     unit_pa     iq_na    pm_deg
============ ========= ========= ========= =========== ======== ======
tt           100.66    100.05    0.69167   620.3       99.2     180
slow_cold    83.0      none      0.68855   467.0       74.1     180
fast_hot     99.95     100.01    0.70632   902.9       362.5    180
============ ========= ========= ========= =========== ======== ======

Against tt, vr_ut is 0.45% low at slow_cold and 2.1% high at fast_hot, so the
1% bound holds at slow_cold only. The loop gain stays below 0 dB at every
frequency (0.57 to 0.59 at DC, positive feedback), so pm_deg prints 180. The
header drops 2.7 to 3.0 mV at 0.5 uA and leaks 0.22 nA at fast_hot with PD high.

Unmet
-----

- vr_ut at fast_hot is 2.1% above its tt value (limit 1%).
- At slow_cold the wake reaches only 83% at 100 us, and on the supply ramp
  the core never starts (ramp_pct not printed).
- On the ramp ALIVE rises while the core current is still low: at tt at
  0.72 V with V_R at 1.5% of its final value (alive_ramp_pct), at fast_hot at
  0.30 V. On the wake ALIVE rises during the overshoot, above 100%.
- At fast_hot ref and startup draw 362 nA against 99 nA at tt. The excess
  has not been traced to a device yet. The sense inverter is the first
  suspect.
- The PD current of the whole macro was not run. The header alone leaks
  0.22 nA at fast_hot.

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
