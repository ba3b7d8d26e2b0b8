whole macro from power-down through READY to a replica delay

* the sequencer runs as its synthesised gate netlist in Icarus (make rtl), see doc/notes/sequencer-cpu-time.rst
.include $ROOT/build/rtl/seq_cosim.sp
.include $ROOT/cells/silretinabias.sp

* KLU, and gear at reltol 1e-5 because 1e-4 stalled the time step; trtol 7 below, which XSPICE would lower to 1
.option klu method=gear reltol=1e-5

* zero-state start, so no operating point of the power-down state is needed
* both supplies ramp from 0 in 10 us with PD high, and PD falls 20 us later
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

* inputs through 1 kohm with 5 ns edges and 100 fF of wire
vpd pd_src 0 pwl(0 0 10u {vddd} 30u {vddd} 30.005u 0)
rpd pd_src pd 1k
cwire_pd pd 0 100f
vstart start_src 0 pwl(0 0 330u 0 330.005u {vddd} 340u {vddd} 340.005u 0)
rstart start_src start 1k
cwire_start start 0 100f

* the sequencer's 1 MHz clock is a digital source inside its wrapper, so CLK is only held low here
rclk 0 clk 1k
cwire_clk clk 0 100f

* code 16 on every channel
.param code=16
.include $ROOT/benches/include/macro.sp

* steps capped at 100 ns, as in the ramp bench, because a long step onto a snapping latch stalled the transient

.control
set num_threads=1
set xtrtol=7
save v(vddd) v(ready) v(start) v(dly_out) i(v.xcol_x0.vmeter) i(v.xcol_x1.vmeter) i(v.xcol_x2.vmeter) i(v.xcol_x3.vmeter) i(v.xcol_x4.vmeter) i(v.xcol_x5.vmeter) i(v.xcol_x6.vmeter) i(v.xcol_x7.vmeter) i(v.xcol_y0.vmeter) i(v.xcol_y1.vmeter) i(v.xcol_y2.vmeter) i(v.xcol_y3.vmeter) i(v.xcol_y4.vmeter) i(v.xcol_y5.vmeter) i(v.xcol_y6.vmeter) i(v.xcol_y7.vmeter) i(v.xcol_p0.vmeter) i(v.xcol_p1.vmeter) i(v.xcol_p2.vmeter) i(v.xcol_p3.vmeter) i(v.xcol_p4.vmeter) i(v.xcol_p5.vmeter) i(v.xcol_p6.vmeter) i(v.xcol_p7.vmeter) i(v.xcol_h0.vmeter) i(v.xcol_h1.vmeter) i(v.xcol_h2.vmeter) i(v.xcol_h3.vmeter) i(v.xcol_h4.vmeter) i(v.xcol_h5.vmeter) i(v.xcol_h6.vmeter) i(v.xcol_h7.vmeter)
tran 500n 520u 0 100n uic
let half = vecmax(v(vddd))/2
let d1 = -1
meas tran d1 trig v(start) val=$&half fall=1 targ v(dly_out) val=$&half rise=1 td=341u
if d1 > 0
  let delay_us = d1*1e6
  echo "delay_us = $&delay_us"
end
wrdata wake.dat v(ready) i(v.xcol_x0.vmeter) i(v.xcol_x1.vmeter) i(v.xcol_x2.vmeter) i(v.xcol_x3.vmeter) i(v.xcol_x4.vmeter) i(v.xcol_x5.vmeter) i(v.xcol_x6.vmeter) i(v.xcol_x7.vmeter) i(v.xcol_y0.vmeter) i(v.xcol_y1.vmeter) i(v.xcol_y2.vmeter) i(v.xcol_y3.vmeter) i(v.xcol_y4.vmeter) i(v.xcol_y5.vmeter) i(v.xcol_y6.vmeter) i(v.xcol_y7.vmeter) i(v.xcol_p0.vmeter) i(v.xcol_p1.vmeter) i(v.xcol_p2.vmeter) i(v.xcol_p3.vmeter) i(v.xcol_p4.vmeter) i(v.xcol_p5.vmeter) i(v.xcol_p6.vmeter) i(v.xcol_p7.vmeter) i(v.xcol_h0.vmeter) i(v.xcol_h1.vmeter) i(v.xcol_h2.vmeter) i(v.xcol_h3.vmeter) i(v.xcol_h4.vmeter) i(v.xcol_h5.vmeter) i(v.xcol_h6.vmeter) i(v.xcol_h7.vmeter)
rusage time
.endc
.end
