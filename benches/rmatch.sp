replica delay and swing mismatch at X code 16

.option method=gear reltol=1e-5

.param hys4=1 hys3=0 hys2=0 hys1=0 hys0=0

* supplies and controls, power-down released
vdda vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
cwire_pd pd 0 500f
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k
cwire_pdb pdb 0 500f
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k
cwire_clamp clamp 0 100f
vclampb clampb_src 0 {vdd}
rclampb clampb_src clampb 1k
cwire_clampb clampb 0 100f
vboost boost_src 0 0
rboost boost_src boost 1k
cwire_boost boost 0 100f
vboostb boostb_src 0 {vdd}
rboostb boostb_src boostb 1k
cwire_boostb boostb 0 100f

* start held through the operating point, released at 5 us
vstartb startb_src 0 pwl(0 0 5u 0 5.005u {vdd})
rstartb startb_src startb 1k
cwire_startb startb 0 100f

.include $ROOT/benches/include/replica_chain.sp
.include $ROOT/benches/include/unit_law.sp

* newton limits
* the operating point of some samples needs more than the default iterations, as in the match bench
.option itl1=500 itl2=500

* The settled chain is taken from the operating point rather than from a 250 us wake, which keeps
* each sample to one delay. It counts only while a unit copy of the reference is within 20% of
* its law, which the zero-current state of the reference would not meet.
.control
set num_threads=1
save v(startb) v(out) v(vtop) v(vbot) v(vdda) vunit#branch blaw#branch
let d1 = -1
let vtop_op = -1
let vbot_op = -1
tran 100n 150u 0 100n
let half = v(vdda)[0]/2
let law = -blaw#branch[0]/104
let unit_ratio = vunit#branch[0]/law
meas tran d1 trig v(startb) val=$&half rise=1 targ v(out) val=$&half rise=1 td=6u
meas tran vtop_op find v(vtop) at=4u
meas tran vbot_op find v(vbot) at=4u
let swing = vtop_op - vbot_op
echo "unit current at the operating point against the law: $&unit_ratio"

* deviations from the figures of this deck at tt without mismatch (schematic)
let delay_typical = 101.24
let swing_typical = 85.32
if unit_ratio > 0.8 and unit_ratio < 1.2 and d1 > 0 and swing > 0
  let delay_us = d1*1e6
  let swing_mv = swing*1e3
  let delay_dev_pct = 100*(delay_us - delay_typical)/delay_typical
  let swing_dev_pct = 100*(swing_mv - swing_typical)/swing_typical
  echo "delay_us = $&delay_us"
  echo "swing_mv = $&swing_mv"
  echo "delay_dev_pct = $&delay_dev_pct"
  echo "swing_dev_pct = $&swing_dev_pct"
end
rusage time
.endc
.end
