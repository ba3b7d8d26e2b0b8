whole macro at code 16 once READY has risen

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
rstart 0 start 1k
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
save i(vdda) v(ready) v(vddd)
tran 500n 350u 0 100n uic
let half = vecmax(v(vddd))/2
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
if t_ready > 0 & t_ready < 330u
  let t_from = t_ready + 10u
  meas tran ia avg i(vdda) from=$&t_from to=350u
  let vdda_ua = -ia*1e6
  echo "vdda_ua = $&vdda_ua"
end
rusage time
.endc
.end
