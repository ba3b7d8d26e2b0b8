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

Every figure below is from the schematic (transistor level, no layout extracted), made by
`signoff run signoff/silretinabias.toml` in CI. Figures not yet measured are marked so; unmet rows are
listed with their reasons in `signoff/pending`, which CI prints.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| main_typical | wake.delay_us | 99 to 101 us | not yet measured | | |

## Tools

The project needs ngspice, Yosys (with read_slang), Python 3 with numpy and pytest, the IHP SG13G2 PDK under
`PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

## Use

```
make main    # builds the sequencer netlist and runs the whole-macro wake bench at tt
make test    # the project's own measurement tests
```

`bash .ci/run` installs what it uses, builds everything from source, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending` and each bench's simulator time, and runs `make test`.
