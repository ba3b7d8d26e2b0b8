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

The datasheet, doc/datasheet.rst, gives every figure with its source and run, the power-up sequence and the
operating conditions.

Figures are from the schematic (transistor level, no layout extracted), from the CI run of revision
e86b952 on a clean clone (`bash .ci/run`, about 25 minutes on 8 cores), where the later revisions change
only documents and `signoff/pending`. Unmet rows stand in `signoff/pending` with their reasons, which CI
prints. That run ended SIGNOFF FAIL only because boost_residue was missed and not yet listed as pending.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| delay_spread | delay.delay_us | 65.65 to 133.65 us | 98.16 | 130.41 | 59.50 **unmet** |
| delay_supply | delay.supply_shift_pct | at most 5 % | 0.20 | 0.44 | 3.46 |
| dnl | dnl.worst_lsb | at most 0.5 LSB | 0.029 | 0.050 | 0.246 |
| tap_match | match.tap_dev_pct, sigma of 30 seeds | at most 4 % | 2.97 | not judged here | not judged here |
| settle_wake | wake.settle_us | at most 300 us | 163.2 | 174.1 | 162.2 |
| ready_wake | wake.ready_margin_us | at least 0 us | 119.8 | 119.9 | 119.8 |
| main_typical | wake.delay_us | 99 to 101 us | 100.13 | not judged here | not judged here |
| main_corners | wake.delay_us | 65.65 to 133.65 us | 100.13 | 132.16 | 60.54 **unmet** |
| settle_ramp | ramp.settle_us | at most 300 us | 74.2 | 77.0 | 67.2 |
| ready_ramp | ramp.ready_margin_us | at least 0 us | 119.8 | 120.0 | 119.8 |
| pd_current | pd.vdda_na | at most 20 nA | not judged here | not judged here | 0.70 |
| pd_current_stretch | pd.vdda_na | at most 5 nA (stretch) | not judged here | not judged here | 0.70 |
| quiescent | iq.vdda_ua | at most 0.5 uA | 0.459 | not judged here | not judged here |
| stability | stab.pm_deg | at least 45 deg | 180 (loop gain 0.59) | 180 (0.59) | 180 (0.59) |
| startup_wake | start.wake_pct | 95 to 105 % | 101.71 | 102.80 | 100.97 |
| startup_ramp | start.ramp_pct | 95 to 105 % | 99.80 | 98.58 | 100.36 |
| model_delay, jitter_stretch | model.* | 5 %, 0.5 % | model not built | | |
| logic_bench, logic_reset | seq.* | 0 | bench not built | | |
| flow_setup, flow_hold, flow_route | flow.* | 0 ns slack, 0 violations | flow not built | | |
| core_wake (drawn core) | core.wake_pct | 95 to 105 % | core not drawn | | |

Rows of the project's own:

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| hys_shift | hys.hys_shift_pct | at most 1 % | 0.13 | 0.19 | 0.011 |
| alive_time | start.alive_us | at most 20 us | 0.88 | 11.38 | 0.22 |
| clamp_share | start.clamp_share_pct | 95 to 105 % | 101.53 | 101.96 | 100.94 |
| vr_law | start.vr_law_pct | at most 0.5 % | 0.36 | 0.34 | 0.73 **unmet** |
| rising_fall | rising.rising_fall_us | at most 15 us | 11.90 | 14.79 | 4.86 |
| replica_match | rmatch.delay_dev_pct, sigma of 30 seeds | at most 3.5 % | 5.17 **unmet** | | |
| swing_match | rmatch.swing_dev_pct, sigma of 30 seeds | at most 1 % | 1.12 **unmet** | | |
| boost_residue | residue.landing_pct, 3 sigma of 30 seeds | -10 to 10 % | | -13.8 to 12.4 **unmet** | |

The dnl figure at fast_hot rose from 0.165 to 0.245 LSB with the receiver's
rework, because the distribution's NC clamp leaks about 1 nA of its 1.25 nA bias there. A supply-rise
detector (RISING) holds the taps clamped until a supply ramp ends, so READY follows the columns' settling
after a 1 ms ramp. Its offset can hold it high on a steady supply on some dies, and the sequencer then
waits 1,023 cycles before it goes on (doc/notes/rising.rst). With PD high at fast_hot the PD pin draws
185 nA of gate current and VDDD 961 nA of logic leakage, against 531 nA into PD before the receiver's
clamp rework (doc/notes/pd-gate-load.rst).
The code-1 run at slow_cold and the crossing corners are make targets outside CI
(doc/notes/code1-settling.rst, `make crossings`).

## Design

The reference is a PMOS-pair beta multiplier in weak inversion whose R_ref is rhigh and rsil in series with
a 90% rsil share. The share's positive temperature coefficient offsets the drain leakage of the replica's
pixel sink at fast_hot and narrows the process spread of R_ref (doc/notes/replica-trigger.rst). Its PMOS unit
(1.25/4 um with a 1.25/1 um cascode) carries 625 pA at tt and is copied by every mirror. Each 5-bit DAC
steers 31 units to its output or to ground, the distribution halves the DAC output onto nine lines, and each
receiver mirrors its line down 5:1 into a tap. The replica pixel resets its capacitor onto VTOP, discharges
it with the X replica tap through a 4 x 4 array of pixel devices, and the trigger compares it with VBOT, so
the delay is C_D n_p U_T ln 16 / I_X. Cell ports are listed in doc/cells.rst, and the review of the plan is
kept in doc/design_review.rst. Design failures and their fixes are in doc/notes/.

The whole-macro benches (wake, ramp, pd, iq) run the sequencer as its synthesised gate netlist in Icarus
through XSPICE d_cosim, because at transistor level the 1 MHz clock costs about 22 s of CPU for each
simulated microsecond of the whole macro. The sequencer's 1 MHz clock is a digital source inside its co-simulation wrapper, because
an analog clock edge forced about 25 time points of the whole macro, so a wake run takes about 12 minutes
and a ramp run about 8 minutes a corner (doc/notes/sequencer-cpu-time.rst). A whole-macro run with the transistor-level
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
read_slang), OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (the sequencer's flow, `flow/run.py`),
KLayout's Python module under `PYTHON_EXE` (the kit's PCells for `layout/core.py`), Python 3 with numpy,
pytest, gdstk and matplotlib (for `make plots`), the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off
command `signoff`, which also runs DRC, LVS (Magic and netgen) and extraction of the drawn core, and judges every figure against the locked limits. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

## Use

```
make main    # builds the sequencer netlists and runs the whole-macro wake bench at tt
make test    # the project's own measurement tests
make plots   # the datasheet's plots, outside CI
make layout  # draws ref, startup and rx into build/gds; make extract merges the reference's extracted fingers
```

`bash .ci/run` installs what it uses, builds everything from source, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending` and each bench's simulator time, and runs `make test`.
