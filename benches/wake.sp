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

* Steps are capped at 50 ns. With 100 ns the slow_cold run stopped on a time step while START reset the
* trigger, and the fast_hot run stopped when Icarus was asked to step back in time after BOOST fell.

.control
set num_threads=1
set xtrtol=7
save v(vddd) v(ready) v(start) v(dly_out) v(xdut.alive_d) v(xdut.clamp_d) i(v.xcol_x0.vmeter) i(v.xcol_x1.vmeter) i(v.xcol_x2.vmeter) i(v.xcol_x3.vmeter) i(v.xcol_x4.vmeter) i(v.xcol_x5.vmeter) i(v.xcol_x6.vmeter) i(v.xcol_x7.vmeter) i(v.xcol_y0.vmeter) i(v.xcol_y1.vmeter) i(v.xcol_y2.vmeter) i(v.xcol_y3.vmeter) i(v.xcol_y4.vmeter) i(v.xcol_y5.vmeter) i(v.xcol_y6.vmeter) i(v.xcol_y7.vmeter) i(v.xcol_p0.vmeter) i(v.xcol_p1.vmeter) i(v.xcol_p2.vmeter) i(v.xcol_p3.vmeter) i(v.xcol_p4.vmeter) i(v.xcol_p5.vmeter) i(v.xcol_p6.vmeter) i(v.xcol_p7.vmeter) i(v.xcol_h0.vmeter) i(v.xcol_h1.vmeter) i(v.xcol_h2.vmeter) i(v.xcol_h3.vmeter) i(v.xcol_h4.vmeter) i(v.xcol_h5.vmeter) i(v.xcol_h6.vmeter) i(v.xcol_h7.vmeter)
tran 500n 660u 0 50n uic
let half = vecmax(v(vddd))/2
let d1 = -1
meas tran d1 trig v(start) val=$&half fall=1 targ v(dly_out) val=$&half rise=1 td=341u
if d1 > 0
  let delay_us = d1*1e6
  echo "delay_us = $&delay_us"
end

* sequence after PD falls at 30 us
* the reset releases two clock cycles after ALIVE reaches the sequencer, and CLAMP falls N_CLAMP cycles
* later unless RISING holds the count, so the two figures show whether the wake was held
* ALIVE is taken at its last rise, because its shifter glitches for a few hundred ns as the header turns on
let t_alive = -1
let t_clamp = -1
meas tran t_alive when v(xdut.alive_d)=$&half rise=last td=30u
meas tran t_clamp when v(xdut.clamp_d)=$&half fall=1 td=30u
if t_alive > 0 & t_clamp > 0
  let alive_us = (t_alive - 30u)*1e6
  let release_us = (t_clamp - 100u - 30u)*1e6
  echo "alive_us = $&alive_us"
  echo "release_us = $&release_us"
end
wrdata wake.dat v(ready) i(v.xcol_x0.vmeter) i(v.xcol_x1.vmeter) i(v.xcol_x2.vmeter) i(v.xcol_x3.vmeter) i(v.xcol_x4.vmeter) i(v.xcol_x5.vmeter) i(v.xcol_x6.vmeter) i(v.xcol_x7.vmeter) i(v.xcol_y0.vmeter) i(v.xcol_y1.vmeter) i(v.xcol_y2.vmeter) i(v.xcol_y3.vmeter) i(v.xcol_y4.vmeter) i(v.xcol_y5.vmeter) i(v.xcol_y6.vmeter) i(v.xcol_y7.vmeter) i(v.xcol_p0.vmeter) i(v.xcol_p1.vmeter) i(v.xcol_p2.vmeter) i(v.xcol_p3.vmeter) i(v.xcol_p4.vmeter) i(v.xcol_p5.vmeter) i(v.xcol_p6.vmeter) i(v.xcol_p7.vmeter) i(v.xcol_h0.vmeter) i(v.xcol_h1.vmeter) i(v.xcol_h2.vmeter) i(v.xcol_h3.vmeter) i(v.xcol_h4.vmeter) i(v.xcol_h5.vmeter) i(v.xcol_h6.vmeter) i(v.xcol_h7.vmeter)
rusage time
.endc
.end
