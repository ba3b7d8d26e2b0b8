whole macro at code 16 once READY has risen

* the sequencer runs as its synthesised gate netlist in Icarus (make rtl), see doc/notes/sequencer-cpu-time.rst
.include $ROOT/build/rtl/seq_cosim.sp
.include $ROOT/cells/silretinabias.sp

* KLU, and gear at reltol 1e-5 because 1e-4 stalled the time step; trtol 7 below, which XSPICE would lower to 1
.option klu method=gear reltol=1e-5

* supplies and inputs through 1 kohm with 5 ns edges and 100 fF of wire
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd_src 0 pwl(0 {vddd} 10u {vddd} 10.005u 0)
rpd pd_src pd 1k
cwire_pd pd 0 100f
vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
cwire_clk clk 0 100f
vstart start_src 0 0
rstart start_src start 1k
cwire_start start 0 100f

.include $ROOT/benches/include/macro.sp

* steps capped at 100 ns, as in the ramp bench, because a long step onto a snapping latch stalled the transient

.control
set num_threads=1
set xtrtol=7
save i(vdda) v(ready) v(vddd)
tran 500n 330u 0 100n
let half = v(vddd)[0]/2
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
if t_ready > 0 & t_ready < 310u
  let t_from = t_ready + 10u
  meas tran ia avg i(vdda) from=$&t_from to=330u
  let vdda_ua = -ia*1e6
  echo "vdda_ua = $&vdda_ua"
end
rusage time
.endc
.end
