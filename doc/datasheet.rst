silretinabias
=============

silretinabias is a power-gated nanoamp bias generator and distribution macro for a 32 x 32 token-based
motion-detecting vision sensor in IHP SG13G2. A subthreshold PMOS beta-multiplier reference sets a current
unit of 625 pA at tt. Four 5-bit current DACs (X delay, Y delay, pulse width and hysteresis) copy that unit, and
each DAC is distributed to eight column receivers that source 62.5 pA a code step into the diode of their
column. A replica pixel discharges a capacitor with the X tap current between the two swing levels
that the macro exports, and a current-input Schmitt trigger marks the end of the discharge, so the macro
measures the 100 us delay that it sets at X code 16. A sequencer in standard cells holds the taps clamped
after PD falls and raises READY after a fixed count of CLK cycles.

Every figure below names its source (model, schematic or extracted layout) and the run that made it. A
revision is given as its commit.

Block diagram
-------------

::

                 VDDA                                                VDDD
                  |                                                   |
     PD --lshift--+--header--VDDA_SW                          CLK --+ seq +-- READY
                              |                                     | (sg13g2 cells)
                     +--------+---------+                 ALIVE ----+  CLAMP, BOOST
                     | ref + startup    |-- ALIVE
                     +--------+---------+
                              | PB, PC (625 pA unit)
            +---------+-------+-------+----------+------------------+
            |         |               |          |                  |
         dac5 X    dac5 Y         dac5 PW    dac5 HYS            swing --> VTOP, VBOT
            |         |               |          |                  |
         dist X    dist Y         dist PW    dist HYS               |
          |8  |R    |8              |8         |8  |R               |
         rx x8 rx  rx x8          rx x8      rx x8 rx               |
          |    |    |               |          |   |                |
      TAP_X   rdly--+-- cist <------------------------+---------------+
                  (C_D, reset to VTOP)    (trips at VBOT, HYS after the trip) --> DLY_OUT

The analog cells run from VDDA_SW, which the header disconnects from VDDA while PD is high. Every signal
between the two domains passes through a level shifter. The cells and
their ports are listed in ``doc/cells.rst``.

Pins
----

==================================== ========== ======= ==================================================
Pin                                  Direction  Domain  Function
==================================== ========== ======= ==================================================
VDDA                                 supply             analog supply
VDDD                                 supply             logic supply
VSS                                  supply             ground of both domains
PD                                   in         VDDD    power-down, active high
CLK                                  in         VDDD    sequencer clock
CODE_X, CODE_Y, CODE_PW, CODE_HYS    in         VDDD    channel codes, 5 bits each, bit 0 the LSB
[4:0]
START                                in         VDDD    replica reset while high, the delay runs from its
                                                        falling edge
READY                                out        VDDD    high once the count has allowed the taps to settle
DLY_OUT                              out        VDDD    rises when the replica delay ends
TAP_X, TAP_Y, TAP_PW, TAP_HYS [7:0]  out        VDDA    tap currents, sourced into each column's diode
VTOP, VBOT                           out        VDDA    the swing, for the array's delay cells
==================================== ========== ======= ==================================================

Operating conditions
--------------------

=========================== ==========================================================================
Parameter                   Condition
=========================== ==========================================================================
VDDA, VDDD                  1.08 to 1.32 V
temperature                 0 to 70 C
CLK                         1 MHz
codes                       static, set before PD falls
START pulse                 at least 10 us high
supply ramp                 at most 1 ms with PD low, or any ramp with PD held high until both
                            supplies are up
=========================== ==========================================================================

READY does not fall when a code is changed while it is high, and the taps of the new code are not valid
until its settling time has passed. A PD pulse of any length restarts the whole sequence. Without CLK, READY stays low.

Power-up sequence
-----------------

While PD is high the header is off, the bias gates are clamped to their off rails and the taps are off. When
PD falls the reference starts from its zero-current state, driven by the start-up's kick. ALIVE rises once
the reference conducts with headroom. It is a coarse flag, and the reference's own settling to 5% is
counted within the clamp phase.

The sequencer's reset is PD or not ALIVE. It is asserted at once and released through a two-stage
synchroniser on CLK, and the counter is clock-gated until then. The counter then advances once every 2^k
cycles of CLK, where k is set by the smallest nonzero code of the four channels, because the settling
time of a channel scales as 1/code. All-zero codes give k = 0.

========= ==================================================================================
Count     Event
========= ==================================================================================
0         reset released, taps clamped (CLAMP high), columns boosted (BOOST high)
N_CLAMP   CLAMP falls and the taps start to charge their columns, N_CLAMP = 100
N_BOOST   BOOST falls and each column relaxes onto its diode, N_BOOST = 160
N_READY   READY rises, N_READY = 280
========= ==================================================================================

======================== === ============================================
Smallest nonzero code    k   READY, cycles after the reset release
======================== === ============================================
16 to 31, or all zero    0   280
8 to 15                  1   560
4 to 7                   2   1,120
2 and 3                  3   2,240
1                        4   4,480
======================== === ============================================

While BOOST is high each receiver precharges its column through 15 boost units, which bring the column near
its final gate voltage sooner than the tap alone could. When BOOST falls the column relaxes onto its
4 x 4 diode.

A supply-rise detector (RISING) senses VDDA through a 1.5 pF capacitor and is high while VDDA rises faster
than one current unit over that capacitor. While RISING is high the count stops one step short of
N_CLAMP, so the taps stay clamped until a supply ramp ends. RISING is ignored once CLAMP has fallen, and
its bias is switched off with READY. The wait ends after N_HOLD = 1,023 cycles whatever RISING says,
because the detector's offset can hold it high on a steady supply (see Open items). On such a die the
taps settle about 1 ms late, and READY still follows the settling. A 1 ms ramp needs about half of
N_HOLD. RISING does not follow slower ramps reliably, which is why a slower supply must be held in
power-down until it is up (doc/notes/rising.rst).

Electrical characteristics
--------------------------

The locked rows are the specification's. Margin is the distance from the worst corner's figure to the
nearest bound, negative where the row is missed. Unless the Run column says otherwise, the figures come
from the CI run of revision d0a5392 on a clean clone, on the schematic (transistor level) for every cell
except where the source says extracted layout. "not judged" marks a corner at which the row is not run.
In that run the ramp bench stopped with "timestep too small" at tt, so settle_ramp and ready_ramp have no
tt figure from it. With the step cap lowered from 100 to 70 ns the tt run gave 74.19 us and 119.81 us
(doc/notes/ramp-stall.rst).

Locked rows
~~~~~~~~~~~

============ ====================== ================== ============ ====================== ========== ================ ================= ===================
Row          Figure                 Limit              tt           slow_cold              fast_hot   Margin           Source            Run
============ ====================== ================== ============ ====================== ========== ================ ================= ===================
delay_spread delay.delay_us         65.65 to 133.65 us 99.68        118.84                 68.26      2.61 us          schematic         CI d0a5392
delay_supply delay.supply_shift_pct at most 5 %        0.21         0.70                   4.04       0.96 %           schematic,        CI d0a5392
                                                                                                                       replica chain of
                                                                                                                       the delay bench
dnl          dnl.worst_lsb          at most 0.5 LSB    0.029        0.051                  0.279      0.221 LSB        schematic         CI d0a5392
tap_match    match.tap_dev_pct,     at most 4 %        2.36         not judged             not judged 1.64 %           schematic         CI d0a5392
             sigma of 30 seeds
settle_wake  wake.settle_us         at most 300 us     163.2        174.1; fails with ref, 162.2      126.0 us         schematic         CI d0a5392
                                                                    startup and rx
                                                                    extracted
ready_wake   wake.ready_margin_us   at least 0 us      119.8        120.0; fails with ref, 119.8      119.8 us         schematic         CI d0a5392
                                                                    startup and rx
                                                                    extracted
settle_ramp  ramp.settle_us         at most 300 us     stalled      75.0                   68.2       225.0 us         schematic         CI d0a5392
ready_ramp   ramp.ready_margin_us   at least 0 us      stalled      120.0                  119.8      119.8 us         schematic         CI d0a5392
pd_current   pd.vdda_na             at most 20 nA      not judged   not judged             0.70       19.30 nA         schematic         CI d0a5392
quiescent    iq.vdda_ua             at most 0.5 uA     0.456        not judged             not judged 0.044 uA         schematic         CI d0a5392
main_typical wake.delay_us          99 to 101 us       99.96        not judged             not judged 0.96 us          schematic         CI d0a5392
main_corners wake.delay_us          65.65 to 133.65 us 99.96        118.82                 68.33      2.68 us          schematic         CI d0a5392
stability    stab.pm_deg            at least 45 deg    180          180                    180        no crossover     schematic         CI d0a5392
startup_wake start.wake_pct         95 to 105 %        101.63       101.52                 101.30     3.37 %           schematic         CI d0a5392
startup_ramp start.ramp_pct         95 to 105 %        99.85        98.92                  100.38     3.92 %           schematic         CI d0a5392
model_delay  model.delay_error_pct  at most 5 %        1.23         0.50                   1.05       3.77 %           model against the CI d0a5392
                                                                                                                       schematic chain
logic_bench  seq.failures           0                  0            not judged             not judged 0                RTL and gate      CI d0a5392
                                                                                                                       netlist, Icarus
logic_reset  seq.reset_unknowns     0                  0            not judged             not judged 0                RTL and gate      CI d0a5392
                                                                                                                       netlist, Icarus
flow_setup   flow.setup_slack_ns    at least 0 ns      798.0        not judged             not judged 798.0 ns         routed sequencer  CI d0a5392
flow_hold    flow.hold_slack_ns     at least 0 ns      0.05         not judged             not judged 0.05 ns          routed sequencer  CI d0a5392
flow_route   flow.route_violations  0                  0            not judged             not judged 0                routed sequencer  CI d0a5392
core_wake    core.wake_pct          95 to 105 %        97.70        72.42                  107.85     -22.58 %, missed extracted layout  CI d0a5392
============ ====================== ================== ============ ====================== ========== ================ ================= ===================

With ref, startup and rx extracted, settle_wake and ready_wake fail at slow_cold: the columns have not
settled 300 us after PD falls, and READY rises before they do. With the drawn core extracted, the reference
starts later and is pulled low when CLAMP falls, so the columns settle later than these schematic figures at
every corner. The whole macro shifts more than the delay_supply figures at tt and slow_cold, within the
limit.

A stability figure of 180 deg means that the loop gain stays below unity at every frequency. The seq
bench runs the sequencer's self-checking testbench (14,948 checks on each view) with
``signoff sim signoff/silretinabias.toml seq``. The flow rows come from ``flow/run.py``, which runs the
stock flow and times the routed sequencer at the slow and fast corners with a 5% derate; the setup slack
is taken at a 1 MHz clock.

Stretch rows
~~~~~~~~~~~~

Stretch rows are printed and gate nothing.

================== ================ ============= ========== ========== ========== ======= ================== ===================
Row                Figure           Limit         tt         slow_cold  fast_hot   Margin  Source             Run
================== ================ ============= ========== ========== ========== ======= ================== ===================
pd_current_stretch pd.vdda_na       at most 5 nA  not judged not judged 0.70       4.30 nA schematic          CI d0a5392
jitter_stretch     model.jitter_pct at most 0.5 % 0.32       0.31       0.28       0.18 %  model, an estimate CI d0a5392
                                                                                           from .noise
================== ================ ============= ========== ========== ========== ======= ================== ===================

Project rows
~~~~~~~~~~~~

These rows are set in ``signoff/silretinabias.toml`` beside the locked ones.

==================== ===================== ============== ========== ============== ========== =============== ========= =============
Row                  Figure                Limit          tt         slow_cold      fast_hot   Margin          Source    Run
==================== ===================== ============== ========== ============== ========== =============== ========= =============
hys_shift            hys.hys_shift_pct     at most 1 %    0.27       0.021          0.015      0.73 %          schematic CI d0a5392
alive_time           start.alive_us        at most 20 us  0.91       11.54          0.22       8.46 us         schematic CI d0a5392
clamp_share          start.clamp_share_pct 95 to 105 %    101.46     101.04         101.26     3.54 %          schematic CI d0a5392
vr_law               start.vr_law_pct      at most 0.5 %  0.002      0.23           0.69       -0.19 %, missed schematic CI d0a5392
rising_fall          rising.rising_fall_us at most 15 us  11.90      12.65          5.80       2.35 us         schematic CI d0a5392
replica_match        rmatch.delay_dev_pct, at most 3.5 %  3.76       not judged     not judged -0.26 %, missed schematic CI d0a5392
                     sigma of 30 seeds
swing_match          rmatch.swing_dev_pct, at most 1 %    1.011      not judged     not judged -0.011 %,       schematic CI d0a5392
                     sigma of 30 seeds                                                         missed
boost_residue        residue.landing_pct,  -10 to 10 %    not judged -9.39 to +6.38 not judged 0.61 %          schematic CI d0a5392
                     3 sigma of 30 seeds
boost_residue_settle residue.settle_us,    at most 120 us not judged 37.0           not judged 83.0 us         schematic CI d0a5392
                     slowest of 30 seeds   (stretch)
==================== ===================== ============== ========== ============== ========== =============== ========= =============

Replica delay
-------------

The replica discharges C_D from VTOP to VBOT with the X replica tap, so its delay is C_D n_p U_T ln 16 / I_X
to first order, with the trigger's latency added (see Delay model). C_D is a cap_cmim of 26.57 x 26.57 um,
centred on the whole-macro wake bench at tt (doc/notes/delay-centring.rst). The delay bench, which runs the
replica chain alone with the RISING cell and READY at the macro's time, reads 0.28% below the wake bench at
tt in the CI run of d0a5392 (99.68 against 99.96 us). R_ref is 90% rsil, whose positive temperature
coefficient offsets the drain leakage of the replica's pixel sink at fast_hot (doc/notes/replica-trigger.rst).

Delay against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~

The delay bench at tt and 1.2 V, X code 16, gave the following on the schematic with the cells of revision
d0a5392 (``signoff sim signoff/silretinabias.toml delay --corner tt --at temp=0,27,70``). supply_shift_pct is
the delay's change from 1.08 to 1.32 V at that temperature, and repeat_pct the difference of two
back-to-back delays.

============ ========= ================ ==========
Temperature  delay_us  supply_shift_pct repeat_pct
============ ========= ================ ==========
0 C          94.54     0.36             1.87
27 C         99.68     0.21             1.67
70 C         103.97    0.69             1.28
============ ========= ================ ==========

The delay rises by 10.0% from 0 to 70 C at tt, the share of rsil in R_ref. The first delay after READY is
the longer of the two, because READY switches off the bias of the RISING cell on PB
(doc/notes/delay-centring.rst). The delay at the three corners is the delay_spread row.

Delay against code
~~~~~~~~~~~~~~~~~~

No run has swept the X code of the replica, so the delay at codes other than 16 is not known from
simulation. The currents of a channel scale with the code, and the delay therefore scales about as
1/code. It is not exactly proportional, because the trigger's latency t_L and the offset current I_off at
the replica node do not scale with the tap (see Delay model). At fast_hot I_off is a large share of the
code-16 tap, so the departure from 1/code will be largest there.

Crossing corners
~~~~~~~~~~~~~~~~

The shortest bench of each block ran once at the three crossings of the operating ranges that the sign-off
corners do not reach (``make crossings``, revision 9eb5789, schematic, doc/crossings.rst), before R_ref went
to 90% rsil and the receiver and swing were resized, and it has not been run on the present cells. Three figures
were missed there: the delay at ff, 1.08 V and 70 C (61.56 us), the difference of two back-to-back delays
at ff with wcs passives at 0 C (1.29% against 1%), and the droop after the delay at ff, 1.08 V and 70 C
(2.04% against 2%). The other figures of the delay, dnl, pd, stab and start benches were met there.

DACs and taps
-------------

Each DAC steers 31 current units to its output or to ground, the distribution halves the DAC output onto
nine lines, and each receiver mirrors its line down 5:1 into its tap. The ratio of the tap to the
reference's unit is therefore set by device counts alone.

.. figure:: dac.png

   Tap currents of the four channels against code, and their DNL, from the dnl bench at tt on the
   schematic in the CI run of revision d0a5392, drawn by ``doc/plots.py``. The four channels lie on one another, because the bench draws no mismatch.

The dnl bench sweeps the codes as a DC sweep. Its X tap at the lowest codes and at code 16 and 31 was:

========================== ============ ============
X tap                      tt           fast_hot
========================== ============ ============
code 0                     2.67 pA      24.94 pA
code 1                     65.82 pA     96.01 pA
code 2                     129.75 pA    173.00 pA
code 3                     193.18 pA    251.44 pA
code 16                    1.0031 nA    1.2568 nA
code 31                    1.9277 nA    2.1618 nA
worst DNL, four channels   0.0296 LSB   0.2467 LSB
unit current               631.47 pA    885.06 pA
========================== ============ ============

Both runs are ``signoff sim signoff/silretinabias.toml dnl`` on the schematic at revision c874452, with
R_ref at 45% rsil; the CI run of d0a5392 gave a worst DNL of 0.029, 0.051 and 0.279 LSB. The tap
at slow_cold has not been run at this revision. At fast_hot the worst DNL is the short last step, from
code 30 to 31, in all four channels. The distribution's NC clamp leaks about 1 nA of the 1.25 nA that biases
its cascodes there, and they lose headroom at the top codes (doc/notes/pd-gate-load.rst).

Pixel mirror at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~

The taps follow the code at fast_hot down to code 1, on top of their floor at code 0. The pixels do
not. A column diode and its pixel devices form a mirror of lv NMOS devices of 0.15/20 um, and at 70 C on
the fast corner that mirror leaks. In the model's block runs at fast_hot (revision ac71234, schematic) the
replica's column diode sat at 43 mV at code 16, below the 3 U_T (88 mV) that a diode needs to be
saturated, while the replica's pixel sink, a 4 x 4 array of pixel devices, ran at about 1 V of drain
voltage. With its gate (TAP) held at 0 V the sink alone still drew 0.64 nA from its node, about half
the code-16 tap. The model carries the excess as its offset current I_off (see Delay model). The
column settling bench gave 197.7 nA for a column's 127 pixel devices at fast_hot and code 16, against
134.2 nA at tt (revision 71cb047, schematic, doc/notes/boost-release.rst).

At fast_hot the pixel current therefore departs from its tap already at code 16, and the departure grows
as the code falls, because the leakage does not scale with the tap. The lowest code at which a pixel's
current stays within a given share of its tap has not been simulated.

Settling against code
---------------------

The settling rows above are measured at code 16 on all channels, where on the schematic the columns
settle within the READY count at the three corners. Each node of a channel is charged by a current proportional to its code, so
code c settles about 16/c times slower than code 16, and the sequencer's count follows that in powers of
two. The code-1 case has one whole-macro run at slow_cold (``make code1``, revision 330f4dc, schematic,
before the receiver's boost rework, 1,844 s of simulator time).

=================================================== ==============
Figure at code 1, slow_cold                         value
=================================================== ==============
current of a column's 127 pixels at 7 ms            6.62 nA
last entry into 5% of the 7 ms value, after PD      4,156 us
READY after PD                                      4,589 us
movement over the last 1.6 ms of the record         0.63%
=================================================== ==============

READY rose after the columns had entered their 5% band, but the record end still moved by more than the
0.5% that the settling measurement allows, so the run gives no settling figure and does not prove its
final value (doc/notes/code1-settling.rst). No other code below 16 has been run.

Supply currents
---------------

Power-down
~~~~~~~~~~

The pd bench holds PD high at fast_hot with all channels at code 16. On the schematic in the CI run of
d0a5392 VDDA drew the pd_current figure above, VDDD 961 nA of logic leakage, and the PD pin 185 nA of gate
current into the NMOS clamps of the cells. The 961 nA leaves out the sequencer's own cells, because that
bench runs the sequencer as a logic model. The same bench at the crossing corners is in doc/crossings.rst.

================================== ========================================== ========================
Block                              Power-down current at fast_hot             Source and run
================================== ========================================== ========================
header                             0.22 nA leakage from VDDA                  schematic, revision not
                                                                              recorded
level shifter, VDDD to VDDA        0.42 to 0.53 nA of VDDA each, 24 in the    schematic, scratch lshift
                                   macro                                      bench, revision not
                                                                              recorded
receiver                           about 12 pA from PD                        schematic, scratch
                                                                              operating point,
                                                                              revision not recorded
================================== ========================================== ========================

The VDDA-to-VDDD shifter of DLY_OUT and the other cells were not measured apart (doc/notes/lshift-leakage.rst,
doc/notes/pd-gate-load.rst).

Quiescent current
~~~~~~~~~~~~~~~~~

The whole macro's VDDA current after READY at tt, all channels at code 16, is the quiescent row above.
Apart from it, only the reference, start-up and RISING have been measured, with the start testbench on the
schematic at revision f0d5b8a, before the start-up was reworked.

=================================================== ========= ========= =========
VDDA current                                        tt        slow_cold fast_hot
=================================================== ========= ========= =========
ref, startup and rising after READY (iq_na)         100.5 nA  75.7 nA   152.2 nA
ref, startup and rising before READY (iq_early_na)  135.6 nA  102.1 nA  202.6 nA
startup alone after READY                           2.86 nA   1.68 nA   14.05 nA
rising alone after READY                            0.019 nA  0.007 nA  0.16 nA
rising alone before READY                           35.2 nA   26.4 nA   50.0 nA
=================================================== ========= ========= =========

The single-cell rows are from a scratch copy of the settled state with each cell on a separate source
(doc/notes/reference.rst). The header drops 2.7 to 3.0 mV at 0.5 uA. The DACs, distribution, receivers,
swing, replica and trigger have not been measured apart.

Drawn core
----------

The reference, the start-up and the X receiver tile are drawn by ``layout/core.py`` from the kit's
PCells (``make layout``). The rest of the macro is schematic only.

.. figure:: core.png

   The drawn GDS of ``ref``, ``startup`` and ``rx``, left to right, from ``make layout-png`` at revision
   d0a5392.

========= ========== ========================== =============================== ===================
Cell      Area (um²) DRC                        LVS                             Extracted wiring
========= ========== ========================== =============================== ===================
ref       43,018     no violation               8 ports match, 240 rsil and 2   4,406 fF
                                                rhigh segments merged
startup   13,426     no violation               8 ports match                   340 fF
rx        18,709     no violation               11 ports match                  994 fF
========= ========== ========================== =============================== ===================

The figures are from the CI run of revision d0a5392 (``signoff run signoff/core.toml``). DRC is the kit's
KLayout deck, without density and antenna rules. The core bench (core_wake above) runs the extracted
reference and start-up with one extracted X receiver tile from the zero-current state
(doc/notes/extracted-startup.rst). The whole-macro configuration still simulates ref, startup and rx from
their schematics, so no other row is judged on the extracted core.

Delay model
-----------

The model (``model/delay.py``, described in ``doc/model.rst``) writes the delay as
t_D = C_D ΔV / (I_X + I_off) + t_L and takes its parameters from block simulations at the corner that is
judged. It also gives the delay spread over a 32-pixel row and the fraction of correlator hits for a pulse
width equal to the delay sigma. The figures are from ``signoff sim signoff/silretinabias.toml model`` at
the CI run of revision d0a5392, on the schematic, with the C_D given under Replica delay.

=============================================== ========= ========= =========
Figure                                          tt        slow_cold fast_hot
=============================================== ========= ========= =========
model delay t_D (model_us)                      97.06 us  117.32 us 66.76 us
first delay of the transistor chain             98.26 us  117.49 us 67.46 us
second delay of the transistor chain            97.97 us  117.92 us 67.37 us
trigger latency t_L                             6.49 us   10.64 us  7.79 us
offset current I_off as a share of I_X          1.79%     0.84%     53.3%
delay spread over a row, one sigma              6.79%     7.47%     7.90%
=============================================== ========= ========= =========

The correlator hit fraction for a pulse width equal to the delay sigma is 0.682 at all three corners. The
agreement with the transistors is the model_delay row, and the jitter estimate is the jitter_stretch row. The spread counts the pixel's sink against its column diode, its column's tap and its trigger's
offset. The matching of the pixel capacitors is outside the macro and not included.

Plots
-----

``make plots`` runs the wake and dnl benches at tt, the delay bench at the three corners and the delay bench
at tt over 0, 27 and 70 C, about 50 minutes of simulator time outside CI, and draws ``doc/wake.png``,
``doc/dac.png`` and ``doc/delay.png`` with ``doc/plots.py``. The committed plots were drawn by
``doc/plots.py`` from the CI run of revision d0a5392 (wake, dnl and delay) and from the temperature sweep
of the delay bench named under Delay against temperature.

.. figure:: wake.png

   Whole-macro wake at tt, schematic: the current of each column's 127 pixels and READY, from PD falling
   at 30 us (wake bench, CI run of d0a5392).

.. figure:: delay.png

   Replica delay at X code 16 at the three corners (delay bench, CI run of d0a5392) and against
   temperature at tt, with the bounds of delay_spread.

Open items
----------

Each item below stands in ``signoff/pending`` with its figures and reasons, which CI prints.

- replica_match and swing_match are missed over 30 seeds at tt, after three recorded attempts each.
- vr_law is missed at fast_hot, and some node of the reference or start-up keeps a state from the
  start-up transient.
- core_wake is missed on the extracted core at slow_cold and fast_hot.
- The whole-macro benches run the sequencer as its gate netlist in Icarus, and no whole-macro run uses its
  transistor-level netlist.
- The CI run takes more simulator time than a two-core machine allows within CI's time.
- The code-1 run gives no settling figure.
- The crossing runs missed three figures and have not been run on the present cells.
- RISING's offset can hold it high on a steady supply, which delays READY by N_HOLD cycles.
- Two back-to-back delays of the delay bench differ by more than 1% at tt and slow_cold, and the droop
  after the delay is 2.12% at fast_hot against 2%.
- The models configuration does not yet simulate the extracted core.
