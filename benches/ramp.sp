whole macro after a 1 ms supply ramp with PD low

.include $ROOT/build/rtl/seq_cosim.sp
.include $ROOT/cells/silretinabias.sp

.option klu method=gear reltol=1e-5

* both supplies ramp from zero in 1 ms
vdda vdda 0 pwl(0 0 1m {vdd})
vddd vddd 0 pwl(0 0 1m {vddd})

* pd held low through 1 kohm
rpd 0 pd 1k
cwire_pd pd 0 100f

* the sequencer's 1 MHz clock is a digital source inside its wrapper, which starts it once VDDD passes the
* inputs' threshold, so CLK is only held low here
rclk 0 clk 1k
cwire_clk clk 0 100f
rstart 0 start 1k
cwire_start start 0 100f

* code 16 on every channel
.param code=16
.include $ROOT/benches/include/macro.sp

* The step is capped at 70 ns. Two latches snap in a few hundred ns during the ramp (the DLY_OUT shifter
* at tt, the start-up kick at slow_cold), and a longer step onto such an edge failed Newton, after which
* the kit's OSDI devices restart from the failed iterate and the step shrinks to nothing. 100 ns still
* stalled at tt at 625 us once R_ref was 90% rsil.

.control
set num_threads=1
set xtrtol=7
save v(ready) i(v.xcol_x0.vmeter) i(v.xcol_x1.vmeter) i(v.xcol_x2.vmeter) i(v.xcol_x3.vmeter) i(v.xcol_x4.vmeter) i(v.xcol_x5.vmeter) i(v.xcol_x6.vmeter) i(v.xcol_x7.vmeter) i(v.xcol_y0.vmeter) i(v.xcol_y1.vmeter) i(v.xcol_y2.vmeter) i(v.xcol_y3.vmeter) i(v.xcol_y4.vmeter) i(v.xcol_y5.vmeter) i(v.xcol_y6.vmeter) i(v.xcol_y7.vmeter) i(v.xcol_p0.vmeter) i(v.xcol_p1.vmeter) i(v.xcol_p2.vmeter) i(v.xcol_p3.vmeter) i(v.xcol_p4.vmeter) i(v.xcol_p5.vmeter) i(v.xcol_p6.vmeter) i(v.xcol_p7.vmeter) i(v.xcol_h0.vmeter) i(v.xcol_h1.vmeter) i(v.xcol_h2.vmeter) i(v.xcol_h3.vmeter) i(v.xcol_h4.vmeter) i(v.xcol_h5.vmeter) i(v.xcol_h6.vmeter) i(v.xcol_h7.vmeter)
tran 500n 1.4m 0 70n uic
wrdata ramp.dat v(ready) i(v.xcol_x0.vmeter) i(v.xcol_x1.vmeter) i(v.xcol_x2.vmeter) i(v.xcol_x3.vmeter) i(v.xcol_x4.vmeter) i(v.xcol_x5.vmeter) i(v.xcol_x6.vmeter) i(v.xcol_x7.vmeter) i(v.xcol_y0.vmeter) i(v.xcol_y1.vmeter) i(v.xcol_y2.vmeter) i(v.xcol_y3.vmeter) i(v.xcol_y4.vmeter) i(v.xcol_y5.vmeter) i(v.xcol_y6.vmeter) i(v.xcol_y7.vmeter) i(v.xcol_p0.vmeter) i(v.xcol_p1.vmeter) i(v.xcol_p2.vmeter) i(v.xcol_p3.vmeter) i(v.xcol_p4.vmeter) i(v.xcol_p5.vmeter) i(v.xcol_p6.vmeter) i(v.xcol_p7.vmeter) i(v.xcol_h0.vmeter) i(v.xcol_h1.vmeter) i(v.xcol_h2.vmeter) i(v.xcol_h3.vmeter) i(v.xcol_h4.vmeter) i(v.xcol_h5.vmeter) i(v.xcol_h6.vmeter) i(v.xcol_h7.vmeter)
rusage time
.endc
.end
