Delay model
===========

The replica pixel discharges its node VC from V_TOP with the X tap current, and the trigger fires a fixed
latency after VC crosses V_BOT. The model in ``model/delay.py`` writes this as

    t_D = C_D ΔV / I_D + t_L,    ΔV = V_TOP - V_BOT = n_p U_T ln K_s,    I_D = I_X + I_off

where C_D is the whole capacitance of VC, I_X the tap current into the replica's column diode at code 16,
I_off the offset current that the sink and the leakage at VC add to it, and t_L the trigger's latency. The
delay is therefore not quite proportional to 1/code, because t_L and I_off do not scale with the tap.

Every parameter comes from block simulations at the corner that is being judged, and the model is compared
with a transistor run of the replica chain at the same corner. The command bench ``benches/model.py`` runs
them all from the netlist that signoff hands it, so the model follows any change of the cells. Its decks
are templates in ``benches/model/``.

Block runs
----------

=========== ======================================================= ===================================
Deck        Circuit and stimulus                                    Parameters
=========== ======================================================= ===================================
bias        ref, startup, header, X dac5, dist and rx, swing and    I_X, V_TOP, V_BOT, VDDA_SW, PB, PC
            rdly from the zero state on the replica benches'
            timing, the replica held in reset with its sink
            running, mean over 330 to 340 us
node        rdly and cist with those levels from sources, I_X into  C_D, I_D, n of the column diode
            TAP, VC forced down and back up over the upper 80% of
            the swing in 20 us each
latency     the same, VC forced through V_BOT at the rate I_D/C_D   t_L, from VC at V_BOT to OUT at
                                                                    half the rail
noise       the bias circuit at its operating point, VC held in     noise of I_D and of V_TOP - V_BOT
            mid swing, two .noise runs with the default solver
chain       the replica chain of the delay bench from the zero      first and second delay
            state, two START pulses
=========== ======================================================= ===================================

The node run forces VC with a source, so the sink cannot move it. The charges of the down and up ramps
differ by 2 C_D ΔV_ramp and add to twice the charge that the node loses at constant rate, which separates
C_D from I_D, and with it any leakage. C_D so includes the trigger's sense gates and the switches at VC as
well as the cap_cmim device. The reference has a zero-current operating point, so the noise run is steered
to the bias run's levels with ``.nodeset`` and fails when its X tap is more than 3% off the bias run's.

The bench fails when a run stops, when a figure is missing or not a number, when the trigger trips during
the node run, or when the first delay of the chain runs into the second START pulse. The bench's simulator
time is printed after each deck, with the sum last.

Agreement with the transistors
------------------------------

The chain gives two delays, the first after the long idle of the wake-up and the second soon after it.
The model has no history, so it is compared with both, and ``delay_error_pct`` is the larger of
100 abs(t_D - t_chain) / t_chain. The specification holds it at 5% at every corner.

The model starts the ramp at V_TOP. The charge that the reset switch leaves on C_D when START falls, and a
reset that has not settled within the START pulse, are not in it, so a fault of the reset shows up as a
disagreement with the chain.

Spread over a row
-----------------

A pixel's delay differs from the row's mean through its own sink against its column diode, through its
column group's tap, and through its trigger's offset. The swing is common to the array and adds nothing.
The terms are found from the kit's mismatch coefficients (A_VT = 3.9 mV um for the lv NMOS and 2.2 mV um
for the lv PMOS) and the gate areas in the netlist, with gm/I_D = 1/(n U_T) in weak inversion, n_p from
the swing and n of the NMOS from the column diode's step over a doubled current.

=========== ============================================================= ============================
Term        Devices, found in the netlist                                 Figure
=========== ============================================================= ============================
pixel       one device of the replica sink against the column diode of    ``pixel_pct``
            rdly, both on TAP
tap         the output string of rx against its diode strings, both on    ``tap_pct``
            LINE, and one line device of dist
trip        the sense and reference PMOS strings of cist, on VC and on    ``trip_pct``, as a share of
            VBOT, and its NMOS diode against its sink                     the swing
=========== ============================================================= ============================

The row's relative sigma ``spread_pct`` is the root sum of squares of the three. The matching of the pixel
capacitors is not included, because the array's own delay cell is outside the macro.

Correlator hits
---------------

The pixels use the token-based delay-and-correlate scheme of "A 2-D Velocity- and Direction-Selective Sensor
with BJT-Based Silicon Retina and Temporal Zero-Crossing Detector" (Jiang and Wu, IEEE JSSC 1999), Section
II and Section III-D. A pixel's edge token is delayed by t_D and compared with the token of its neighbour.
A hit is counted when the delayed token and the neighbour's token overlap. For an edge that moves at the
speed matched to the mean delay, two tokens of width w overlap when the pixel's delay lies within w of the
mean. With the pixel delays normal about their mean, the expected hit fraction over a 32-pixel row is

    erf(w / (sqrt(2) σ)),    σ² = σ_spread² + σ_jitter²

and ``hit_fraction`` gives it for w equal to the delay sigma. Without jitter it is 0.683. Section IV of the
same paper reports about 61% of the output pulses for a pulse width equal to the delay sigma. The model
leaves out the spread of the pulse width and of the edge detector's timing, which lower the fraction.

Jitter
------

ngspice has no periodic noise analysis and its devices are silent in transient, so ``jitter_pct`` is an
estimate from .noise, and the bench says so when it prints it. Two terms are added in quadrature:

- the charge noise of I_D over the ramp time T = C_D ΔV / I_D, the integral of its spectrum weighted by
  sin²(πfT)/(πf)², which reduces to S_I T/2 for white noise,
- the voltage noise of V_TOP - V_BOT up to 1/(2 t_L), the band in which the trigger averages, with the
  kT/C_D of the reset.

Both integrals start at 10 Hz, the start of the .noise sweep, and slower noise counts as drift. The trigger's
own devices and the reset switch's charge are not included. The stretch row ``jitter_stretch`` holds the
estimate at 0.5%.

Figures
-------

======================== ========= ==========================================================
Figure                   Unit      Meaning
======================== ========= ==========================================================
tap_na                   nA        I_X
discharge_na             nA        I_D
offset_pct               %         I_off as a share of I_X
swing_mv                 mV        ΔV
slope_pmos, slope_nmos             n_p from ΔV with K_s = 16, n of the column diode
node_pf                  pF        C_D
latency_us               us        t_L
model_us                 us        t_D of the model
transistor_us            us        first delay of the chain
transistor_repeat_us     us        second delay of the chain
first_error_pct          %         model against the first delay
repeat_error_pct         %         model against the second delay
delay_error_pct          %         the larger of the two, judged by model_delay
pixel_pct, tap_pct,      %         mismatch terms and their sum over a row, one sigma
trip_pct, spread_pct
hit_fraction                       correlator hits over a row, pulse width equal to the delay sigma
jitter_charge_pct,       %         jitter terms and their sum, rms, an estimate from .noise
jitter_voltage_pct,
jitter_pct
======================== ========= ==========================================================

Results
-------

The figures below are from the model and its own block runs on the schematic, made with
``signoff sim signoff/silretinabias.toml model --corner CORNER`` at commit ac71234 (C_D of 26.40 x 26.40 um).
The transistor delays are the chain's. The first of them is within 0.02 us of the delay bench's figures
recorded at revision e86b952 (98.16, 130.41 and 59.50 us).

======================== ========= ========= =========
Figure                   tt        slow_cold fast_hot
======================== ========= ========= =========
tap_na                   1.0032    0.77675   1.2421
discharge_na             1.0211    0.78314   1.7875
offset_pct               1.79      0.82      43.9
swing_mv                 85.32     78.05     96.30
slope_pmos               1.190     1.196     1.175
slope_nmos               1.440     1.413     1.152
node_pf                  1.084     1.187     0.982
latency_us               6.36      11.29     6.12
model_us                 96.94     129.58    59.00
transistor_us            98.17     130.43    59.51
transistor_repeat_us     97.88     130.68    59.40
delay_error_pct          1.25      0.84      0.85
pixel_pct                6.23      6.98      6.81
tap_pct                  2.86      3.15      2.77
trip_pct                 1.55      1.71      1.48
spread_pct               7.03      7.84      7.50
hit_fraction             0.682     0.682     0.682
jitter_pct               0.32      0.33      0.28
simulator time, s        166       178       165
======================== ========= ========= =========

The simulator times were taken with three corners and other work running on the same machine, and the
chain takes about four fifths of each.

At fast_hot the node loses 44% more current than the tap delivers. The bias run puts the column diode at
43 mV, below the 3 U_T (88 mV at 70 C) that a diode needs to be saturated, while the sink runs at about
1 V of drain voltage, so the sink no longer copies the diode. Two scratch variants of the node run at
fast_hot showed where the current goes. With TAP held at 0 V the sink alone still drew 0.64 nA from VC,
and with the sink steered off VC (STOP high) the node lost under 10 pA. The model carries the difference as
I_off, which is why it follows the chain's short fast_hot delay.

Planted fault
-------------

``tests/faults/replica_reset_switch_wide.patch`` widens the replica's reset switch (xmsw1 in ``cells/rdly.sp``)
from 0.3 um to 30 um. When START falls its channel charge lifts VC above VTOP. In a scratch run of the
chain deck on the patched copy at tt, VC was 983.7 mV 1 us after START fell, against 970.4 mV on VTOP and
960.4 mV on both just before. The model starts its ramp at V_TOP and misses the step, and its own C_D
rises by the switch's overlap (1.084 to 1.099 pF at tt). The fault was run by hand on a patched copy of the
project with the command above, not through ``signoff run --only faults``.

=========== ========= ============== ===============
Corner      model_us  transistor_us  delay_error_pct
=========== ========= ============== ===============
tt          98.12     125.31         21.70
slow_cold   131.07    153.60         14.67
fast_hot    59.60     80.94          26.36
=========== ========= ============== ===============

model_delay fails at every corner, and its [[fault]] entry names that row.
