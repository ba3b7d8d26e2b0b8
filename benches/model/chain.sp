model transistor replica chain, two delays from the zero state

.include "@HEADER@"
.include "@NETLIST@"
* as in the delay bench, gear with KLU, since Sparse 1.3 stalled the time step at the trip
.option method=gear reltol=1e-5 klu

.param hys4=1 hys3=0 hys2=0 hys1=0 hys0=0
.include "@ROOT@/benches/model/controls.sp"

* two start pulses, the first ends at 340 us after a long idle and the second soon after the first trip
vstartb startb_src 0 pwl(0 0 10u {vdd} 330u {vdd} 330.005u 0 340u 0 340.005u {vdd} @SECOND@ {vdd} @SECOND_LOW@ 0 @SECOND_END@ 0 @SECOND_HIGH@ {vdd})
rstartb startb_src startb 1k
cwire_startb startb 0 100f

.include "@ROOT@/benches/include/replica_chain.sp"

.control
set num_threads=1
save v(startb) v(out) v(vdda)
* steps capped at 50 ns, which gave the delay bench's figures to four digits at every corner
stop when time > @SECOND_CHECK@ when v(out) > @OUT_HIGH@
tran 100n @STOP@ 0 50n uic
let half = vecmax(v(vdda))/2
meas tran chain_delay trig v(startb) val=$&half rise=1 td=335u targ v(out) val=$&half rise=1 td=341u
meas tran chain_repeat trig v(startb) val=$&half rise=1 td=@SECOND_TRIG@ targ v(out) val=$&half rise=1 td=@SECOND_TARG@
echo "chain_delay = $&chain_delay"
echo "chain_repeat = $&chain_repeat"
rusage time
.endc
.end
