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

Figures are from the CI run of revision d0a5392 on a clean clone (`bash .ci/run`, about 40 minutes on 8
cores), on the schematic unless marked extracted. That run ended SIGNOFF FAIL for one reason: the ramp
bench stopped with "timestep too small" at tt (625 us), so settle_ramp and ready_ramp have no tt figure
there. With the step cap lowered from 100 to 70 ns the tt run went through (settle_ramp 74.19 us,
ready_ramp 119.81 us, `signoff sim` at revision d0a5392 with the new cap), see doc/notes/ramp-stall.rst. Unmet rows stand in `signoff/pending` with
their reasons, which CI prints. The datasheet (doc/datasheet.rst) gives every figure with its margin.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| delay_spread | delay.delay_us | 65.65 to 133.65 us | 99.68 | 118.84 | 68.26 |
| delay_supply | delay.supply_shift_pct, the delay bench's replica chain (the whole macro shifts more at tt and slow_cold, within the limit) | at most 5 % | 0.21 | 0.70 | 4.04 |
| dnl | dnl.worst_lsb | at most 0.5 LSB | 0.029 | 0.051 | 0.279 |
| tap_match | match.tap_dev_pct, sigma of 30 seeds | at most 4 % | 2.36 | not judged here | not judged here |
| settle_wake | wake.settle_us | at most 300 us | 163.2 | 174.1; **fails** with ref, startup and rx extracted | 162.2 |
| ready_wake | wake.ready_margin_us | at least 0 us | 119.8 | 120.0; **fails** with ref, startup and rx extracted | 119.8 |
| main_typical | wake.delay_us | 99 to 101 us | 99.96 | not judged here | not judged here |
| main_corners | wake.delay_us | 65.65 to 133.65 us | 99.96 | 118.82 | 68.33 |
| settle_ramp | ramp.settle_us | at most 300 us | stalled (74.19 with a 70 ns cap) | 75.0 | 68.2 |
| ready_ramp | ramp.ready_margin_us | at least 0 us | stalled (119.81 with a 70 ns cap) | 120.0 | 119.8 |
| pd_current | pd.vdda_na | at most 20 nA | not judged here | not judged here | 0.70 |
| pd_current_stretch | pd.vdda_na | at most 5 nA (stretch) | not judged here | not judged here | 0.70 |
| quiescent | iq.vdda_ua | at most 0.5 uA | 0.456 | not judged here | not judged here |
| stability | stab.pm_deg | at least 45 deg | 180 | 180 | 180 |
| startup_wake | start.wake_pct | 95 to 105 % | 101.63 | 101.52 | 101.30 |
| startup_ramp | start.ramp_pct | 95 to 105 % | 99.85 | 98.92 | 100.38 |
| model_delay | model.delay_error_pct | at most 5 % | 1.23 | 0.50 | 1.05 |
| jitter_stretch | model.jitter_pct, estimate from .noise | at most 0.5 % (stretch) | 0.32 | 0.31 | 0.28 |
| logic_bench, logic_reset | seq.failures, seq.reset_unknowns | 0 | 0, 0 | | |
| flow_setup, flow_hold, flow_route | flow.* | at least 0 ns, 0 violations | 798.0 ns, 0.05 ns, 0 | | |
| core_wake | core.wake_pct, extracted | 95 to 105 % | 97.70 | 72.42 **unmet** | 107.85 **unmet** |

With ref, startup and rx extracted, settle_wake and ready_wake fail at slow_cold: the columns have not
settled 300 us after PD falls, and READY rises before they do. With the drawn core extracted, the reference
starts later and is pulled low when CLAMP falls, so the columns settle later than these schematic figures at
every corner.

Rows of the project's own:

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| hys_shift | hys.hys_shift_pct | at most 1 % | 0.27 | 0.021 | 0.015 |
| alive_time | start.alive_us | at most 20 us | 0.91 | 11.54 | 0.22 |
| clamp_share | start.clamp_share_pct | 95 to 105 % | 101.46 | 101.04 | 101.26 |
| vr_law | start.vr_law_pct | at most 0.5 % | 0.002 | 0.23 | 0.69 **unmet** |
| rising_fall | rising.rising_fall_us | at most 15 us | 11.90 | 12.65 | 5.80 |
| replica_match | rmatch.delay_dev_pct, sigma of 30 seeds | at most 3.5 % | 3.76 **unmet** | | |
| swing_match | rmatch.swing_dev_pct, sigma of 30 seeds | at most 1 % | 1.011 **unmet** | | |
| boost_residue | residue.landing_pct, 3 sigma of 30 seeds | -10 to 10 % | | -9.39 to 6.38 | |

The drawn core (doc/core.png, `make layout`) is DRC clean and LVS matched: ref 43,018 um2, startup
13,426 um2, rx 18,709 um2. The models configuration still simulates those cells from their schematics
(`signoff/pending`, extracted-models). The four planted faults (start-up injector, RISING capacitor,
sequencer synchroniser, replica reset switch) and the layout fault are caught. The run summed 9,424 s of
simulator time.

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
an analog clock edge forced about 25 time points of the whole macro, so a wake run took 857 to 936 s
and a ramp run 884 to 965 s a corner in the CI run of d0a5392 (doc/notes/sequencer-cpu-time.rst). A whole-macro run with the transistor-level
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
