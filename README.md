# silretinabias

silretinabias is a power-gated nanoamp bias generator and distribution macro for a 32 x 32 token-based
motion-detecting vision sensor in IHP SG13G2. A subthreshold beta-multiplier reference feeds four 5-bit
current DACs (X delay, Y delay, pulse width, hysteresis), each distributed to eight column receivers that
source about 1 nA a column at code 16. A replica pixel discharges its own 1 pF capacitor with the X tap
current between two exported swing levels, so the macro measures the 100 us delay that it sets. A
SystemVerilog sequencer holds the taps clamped after PD falls and raises READY after a fixed count.

```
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
```

## Results

Figures are from the schematic (transistor level, no layout extracted). Unless a cell says otherwise they
come from the CI run of revision 25b3db5 on a clean clone (`bash .ci/run`, exit 0, SIGNOFF OPEN for both
configurations, faults PASS, about 70 minutes on 8 cores). The final revision differs from it only in C_D
(27.29 against 27.15 um) and in a 20 ns step cap of the delay and hys benches, so the rows marked † come
from `signoff sim` runs of the final revision at the same corners. Unmet rows stand in `signoff/pending`
with their reasons, which CI prints.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| delay_spread † | delay.delay_us | 65.65 to 133.65 us | 102.42 | 133.12 | 53.23 **unmet** |
| delay_supply † | delay.supply_shift_pct | at most 5 % | 0.73 | 2.13 | 4.61 |
| dnl | dnl.worst_lsb | at most 0.5 LSB | 0.043 | 0.049 | 0.165 |
| tap_match | match.tap_dev_pct, sigma of 30 seeds | at most 4 % | 4.16 **unmet** | not judged here | not judged here |
| settle_wake | wake.settle_us | at most 300 us | **not measured**: the record end still moves 1.55% in 100 us | **not measured**: no operating point in power-down | **not measured**: record end not flat |
| ready_wake | wake.ready_margin_us | at least 0 us | **not measured** | **not measured** | **not measured** |
| main_typical † | wake.delay_us | 99 to 101 us | 99.93 | not judged here | not judged here |
| main_corners | wake.delay_us | 65.65 to 133.65 us | 99.93 † | **not measured**: no operating point in power-down | 58.09 **unmet** (C_D 27.15 um) |
| settle_ramp | ramp.settle_us | at most 300 us | 70.6 | **not measured**: the record end moves 5.95% in 100 us | 27.9 |
| ready_ramp | ramp.ready_margin_us | at least 0 us | -116.1 **unmet** | **not measured** | -246.4 **unmet** |
| pd_current | pd.vdda_na | at most 20 nA | not judged here | not judged here | 0.70 |
| pd_current_stretch | pd.vdda_na | at most 5 nA (stretch) | not judged here | not judged here | 0.70 |
| quiescent † | iq.vdda_ua | at most 0.5 uA | 0.471 | not judged here | not judged here |
| stability | stab.pm_deg | at least 45 deg | 180 (loop gain 0.59) | 180 (0.59) | 180 (0.59) |
| startup_wake | start.wake_pct | 95 to 105 % | 102.3 | 102.9 | 100.7 |
| startup_ramp | start.ramp_pct | 95 to 105 % | 100.04 | 98.2 | 100.0 |
| model_delay | model.delay_error_pct | at most 5 % | model not built | model not built | model not built |
| jitter_stretch | model.jitter_pct | at most 0.5 % (stretch) | model not built | model not built | model not built |
| logic_bench, logic_reset | seq.failures, seq.reset_unknowns | 0 | bench not built | | |
| flow_setup, flow_hold, flow_route | flow.* | 0 ns slack, 0 violations | flow not built | | |
| hys_shift † (project row) | hys.hys_shift_pct | at most 1 % | 1.90 **unmet** | 0.017 | 2.57 **unmet** |
| core_wake (drawn core) | core.wake_pct | 95 to 105 % | core not drawn | | |

The delay bench runs the replica chain alone and reads 2.5% longer than the whole macro, whose currents run
about 3% higher for a reason not yet found (doc/notes/delay-centring.rst), so C_D is centred on the
whole-macro wake bench. In power-down at fast_hot the NMOS clamps of the cells draw 531 nA of gate current
from the PD driver (`pd_pin_na`), which the pd bench prints apart from VDDA and VDDD (917 nA of logic
leakage). The start bench takes its final current from a copy started in its conducting state, so a
reference that never starts prints a share near zero, and the planted fault
`tests/faults/startup_injector_drain.patch` (the start-up injector's drain on VDD) fails startup_wake. In the
ramp the count starts once ALIVE rises while the supply is still rising, so READY comes before the ramp ends
and before the columns settle.

## Design

The reference is a PMOS-pair beta multiplier in weak inversion whose R_ref is rhigh and rsil in series with
a 45% rsil share, so that V_R/U_T stays within 1% of its typical value at the corners. Its PMOS unit
(1.25/4 um with a 1.25/1 um cascode) carries 625 pA at tt and is copied by every mirror. Each 5-bit DAC
steers 31 units to its output or to ground, the distribution halves the DAC output onto nine lines, and each
receiver mirrors its line down 5:1 into a tap. The replica pixel resets its capacitor onto VTOP, discharges
it with the X replica tap through a 4 x 4 array of pixel devices, and the trigger compares it with VBOT, so
the delay is C_D n_p U_T ln 16 / I_X. Cell ports are listed in doc/cells.rst, and the review of the plan is
kept in doc/design_review.rst. Design failures and their fixes are in doc/notes/.

The whole-macro benches (wake, ramp, pd, iq) run the sequencer as its synthesised gate netlist in Icarus
through XSPICE d_cosim, because at transistor level the 1 MHz clock costs about 22 s of CPU for each
simulated microsecond of the whole macro. Even so, each 1 MHz clock edge costs about 25 time points of the
whole macro, and a wake run takes 23 to 47 minutes and a ramp run about 63 minutes a corner
(doc/notes/sequencer-cpu-time.rst), so CI takes about an hour. A whole-macro run with the transistor-level
sequencer stays open in signoff/pending.

| Port | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supplies, 1.08 to 1.32 V |
| PD | in, VDDD | power-down, active high |
| CLK | in, VDDD | 1 MHz |
| CODE_X, CODE_Y, CODE_PW, CODE_HYS [4:0] | in, VDDD | channel codes, static, set before PD falls |
| START | in, VDDD | replica reset while high, at least 10 us; the delay runs from its falling edge |
| READY | out, VDDD | biases valid |
| DLY_OUT | out, VDDD | replica trigger output, rises when the delay ends |
| TAP_X, TAP_Y, TAP_PW, TAP_HYS [7:0] | out, analog | tap currents sourced into each column's diode |
| VTOP, VBOT | out, analog | the swing, for the array's own delay cells |

## Tools

The project needs ngspice with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, Yosys (with
read_slang), Python 3 with numpy and pytest, the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

## Use

```
make main    # builds the sequencer netlists and runs the whole-macro wake bench at tt
make test    # the project's own measurement tests
```

`bash .ci/run` installs what it uses, builds everything from source, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending` and each bench's simulator time, and runs `make test`.
