Design review
=============

The plan was reviewed before the first circuits, after them, and after the whole macro first ran. Each finding below is a failing case that
the reviewers worked by hand or showed in a run, with its severity, the repair in the design, and the row or
run that covers it. Rows named here are locked rows of ``signoff/silretinabias.limits.toml`` unless they are
marked as the project's own. A cover that is not built yet names the later work, and its item stands in
``signoff/pending``.

Plan review
-----------

== ======================================================= ========= ========================================================== ==========================================
No Failing case                                            Severity  Repair                                                     Cover
== ======================================================= ========= ========================================================== ==========================================
1  Gate tunnelling of a thin-oxide C_D draws 0.2 to 3 nA   serious   C_D is cap_cmim, R_ref carries 90% rsil                    delay_spread at every corner, droop_pct
   against a 1 to 1.6 nA tap at fast_hot                                                                                        printed by the delay bench
2  The rx output settles long before the column node, so   serious   settling is measured on the 127 pixel devices of each      settle_wake, settle_ramp
   a tap-side measurement hides the column                           column, and BOOST precharges the column
3  Settling scales with 1/code, so code 1 cannot settle    serious   the count scales with the smallest code (finding 16)       the code-1 run at slow_cold, a later make
   in 300 us                                                                                                                    target (pending)
4  Reset through the 10 nA top branch takes 47 to 105 us   serious   VC is switched onto VTOP, whose branch carries 20 nA,      repeat_pct printed by the delay bench
                                                                     the sink stays on VC during the reset and is parked on
                                                                     VTOP once stopped, and CLAMP also holds VC on VTOP
                                                                     during the wake-up
5  The array pixels never received the swing               serious   VTOP and VBOT are ports, and the replica resets onto the   delay bench and wake bench
                                                                     exported VTOP and trips against the exported VBOT
6  Passive and transistor extremes pair beyond the         serious   cap_cmim does not follow the transistor corner             crossings run before the corners close
   locked corners                                                                                                               (make crossings, doc/crossings.rst)
7  The ramp bench may take 13 to 49 minutes a corner       serious   the whole macro runs the gate-level sequencer through      CI output, doc/notes/sequencer-cpu-time.rst
                                                                     d_cosim, KLU and trtol 7, and the ramp clock starts where
                                                                     the sequencer can see it; the ramp still takes about 45
                                                                     minutes a corner
8  The delay carries n, so a design sized without it is    moderate  C_D is centred by simulation of the whole chain            main_typical
   20 to 30% long
9  Always-on DAC units were under-counted                  moderate  the unit is 625 pA                                         quiescent
10 The rsil section was understated                        moderate  R_ref of 220 to 300 kohm with a 90% rsil section           DRC, LVS and extraction of the drawn core
                                                                                                                                (signoff/core.toml)
11 A code written while READY is high leaves taps 5% off   moderate  codes are static and set before PD falls                   port table in the README; the sequencer
   for 340 us                                                                                                                   bench, logic_bench
== ======================================================= ========= ========================================================== ==========================================

Second review
-------------

== ======================================================= ========= ========================================================== ==========================================
No Failing case                                            Severity  Repair                                                     Cover
== ======================================================= ========= ========================================================== ==========================================
12 An NMOS swing on VSS sits at 0.10 and 0.028 V, and the  serious   PMOS swing diodes on VDDA_SW, C_D to the same rail, PMOS   delay_spread, delay_supply
   delay never ends                                                  trip pair in cist
13 NMOS diodes at nA sit near V_GS = 0 at fast_hot         serious   pixel device 0.15/20 um, every NMOS diode run at 130 nA/sq dnl at fast_hot, delay at fast_hot
14 One pixel device in the replica gives 12% delay sigma   serious   replica column diode and sink are 4 x 4 arrays             replica_match, 30 seeds (project's own)
15 A hysteresis current that acts before the trip moves it serious   the HYS tap always runs into its own column string, and a  hys_shift, a row of the project's own
                                                                     copy of it is taken from the trigger's reference only
                                                                     while OUT is high
16 READY rises at a fixed count while code 1 settles 16    serious   the count advances once every 2^k cycles, k from the       logic_bench, the sequencer testbench at
   times slower                                                      smallest nonzero code                                      every k
17 A final value taken at the end of the record passes a   serious   the final value comes from a static run or from a flat     wake and ramp, tests/test_measure.py
   slow tail                                                         record end, and a record ending outside 5% fails
18 The reference leaves its law at the corners             serious   the pair runs deep in weak inversion                       vr_ut printed by the start bench
19 The boost residue outlasts READY on a real die          serious   column diode as a 4 x 4 array, N_READY counts the          boost_residue, 30 seeds (project's own)
                                                                     relaxation
20 Boost units load the rx gate                            moderate  boost units of a quarter of the unit area                  settle_wake at slow_cold
21 A probe source inside ref                               moderate  the loop comes out on the ports LA and LB                  stability
22 Bench faults: a delay bench that stops on a time step   moderate  the start bench measures both rows at fast_hot; the delay  start rows and delay rows at every corner;
   and a start bench with no ALIVE crossing                          bench runs with gear, reltol 1e-5 and KLU, and the         whole-macro stalls in signoff/pending
                                                                     whole-macro benches still stall on a time step in some
                                                                     runs
== ======================================================= ========= ========================================================== ==========================================

Third review
------------

The third review read the whole macro as it ran in CI and revision 3 of the plan.

== ======================================================= ========= ========================================================== ==========================================
No Failing case                                            Severity  Repair                                                     Cover
== ======================================================= ========= ========================================================== ==========================================
23 The whole-macro benches spend their time on the analog  serious   the gate-level sequencer takes a d_osc clock inside its    CI's table of simulator time,
   clock's edges (wake 26 to 30 minutes a corner)                    co-simulation wrapper                                      doc/notes/sequencer-cpu-time.rst
24 READY rises before the columns settle after a supply    serious   RISING, a supply-rise detector in startup, holds the       settle_ramp, ready_ramp
   ramp                                                              count below N_CLAMP while VDDA rises
25 ALIVE takes 103 us at slow_cold                         serious   a faster start-up, ALIVE a coarse flag                     alive_us and the clamp-end share printed
                                                                                                                                by the start bench (rows of the project's
                                                                                                                                own)
26 The boost lands 30% low                                 serious   in rx, see doc/notes/boost-release.rst                     settle_wake, ready_wake, colsettle
27 No operating point in power-down at slow_cold           serious   the whole-macro benches start from the zero state with     every wake and ramp row at slow_cold
                                                                     uic
28 The whole macro runs 3% faster than the replica bench   serious   the DC start of the wake bench was the cause; both benches wake and delay benches at tt,
                                                                     start from the zero state on one timing                    doc/notes/delay-centring.rst
                                                                     a 2% gap returned with the rebuilt trigger (pending)
29 The trigger trips early at fast_hot                     serious   the sense node is compared with the reference diode        delay_spread at fast_hot, droop_pct
                                                                     through a PMOS pair, so NMOS leakage cancels; fast_hot
                                                                     is short again since the receiver rework (pending)
30 The delay does not scale as 1/code                      moderate  the model carries the trip latency and offset              model_delay
31 The swing's mismatch moves every pixel of a die         moderate  swing devices sized for sigma(dV)/dV of 1% or less         the 30-seed replica delay rows of the
                                                                                                                                project's own
32 Power-down current flows into PD and VDDD               moderate  clamp gate area cut, every supply and the PD pin printed   pd bench (vdda_na, vddd_na, pd_pin_na)
33 RISING on the switched rail would hold every wake for   serious   RISING senses VDDA and its node is held at VSS while PD    release_us printed by the wake bench
   80 to 150 us                                                      is high
34 Without a standing bias RISING falls 52 to 120 us late  serious   k units of standing bias against a biased replica; RISING  rising_fall_us (row of the project's own),
                                                                     only holds the count below N_CLAMP and its bias is off     settle_ramp, ready_ramp
                                                                     after READY
35 Centring at 101 us put the delay at the wrong end of    serious   the wake bench is centred at 100.0 us, the delay bench     main_typical, delay_spread
   the band                                                          within 0.5% of it
36 ALIVE cannot mean "within 5%"                           serious   ALIVE trips below the settled current at +3 sigma, and     clamp-end share printed by the start
                                                                     the core's settling is counted within the clamp phase      bench, a 30-seed run in doc/notes/
37 The bench text contradicted the rows                    moderate  wake and iq drop PD after a zero-state start, pd keeps PD  the benches themselves
                                                                     high, ramp ramps both supplies with PD low
== ======================================================= ========= ========================================================== ==========================================

Whole macro with the drawn core
-------------------------------

== ======================================================= ========= ========================================================== ==========================================
No Failing case                                            Severity  Repair                                                     Cover
== ======================================================= ========= ========================================================== ==========================================
38 With ref, startup and rx extracted, the columns have    serious   none yet; the documents mark settle_wake and ready_wake    extracted-models in signoff/pending
   not settled 300 us after PD at slow_cold, and READY               failing there
   rises first
== ======================================================= ========= ========================================================== ==========================================

Cases of the second review of the plan
--------------------------------------

The first whole-macro runs with a working sequencer added one case, kept in doc/notes/boost-release.rst:
the cascodes of the boost units on the shared PC kicked it by 60 mV as BOOST fell, and the replica delay
came out 6 to 17% long. The boost units lost their cascodes, and the wake bench covers it.

Four further cases were worked by hand against the plan. Each held, and each is one of the findings above:
READY rising at a fixed count while code 1 settles (finding 16), a final value taken from the end of a short
record (finding 17), one pixel device in the replica (finding 14), and a hysteresis current that can act
before the trip (finding 15).
