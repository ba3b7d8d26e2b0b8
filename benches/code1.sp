whole macro at code 1 from power-down to READY and the columns' settling

* the sequencer runs as its synthesised gate netlist in Icarus (make rtl), see doc/notes/sequencer-cpu-time.rst
.include $ROOT/build/rtl/seq_cosim.sp
.include $ROOT/cells/silretinabias.sp

.option klu method=gear reltol=1e-5

* zero-state start, supplies from 0 in 10 us with PD high, PD falling 20 us later
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vpd pd_src 0 pwl(0 0 10u {vddd} 30u {vddd} 30.005u 0)
rpd pd_src pd 1k
cwire_pd pd 0 100f
rstart 0 start 1k
cwire_start start 0 100f

* the sequencer's 1 MHz clock is a digital source inside its wrapper, so CLK is only held low here
rclk 0 clk 1k
cwire_clk clk 0 100f

* code 1 on every channel
.param code=1
.include $ROOT/benches/include/macro.sp

.control
set num_threads=1
set xtrtol=7
save v(ready) i(v.xcol_x0.vmeter) i(v.xcol_y0.vmeter) i(v.xcol_p0.vmeter) i(v.xcol_h0.vmeter)
tran 2u 7m 0 500n uic
wrdata code1.dat v(ready) i(v.xcol_x0.vmeter) i(v.xcol_y0.vmeter) i(v.xcol_p0.vmeter) i(v.xcol_h0.vmeter)
rusage time
.endc
.end
