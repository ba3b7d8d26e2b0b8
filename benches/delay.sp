replica delay at X code 16

* gear with reltol 1e-4, or Sparse 1.3 in place of KLU, stalled the time step at the trip of the trigger
.option method=gear reltol=1e-5 klu


.param hys4=1 hys3=0 hys2=0 hys1=0 hys0=0

.include $ROOT/benches/include/replica.sp

* Steps are capped at 20 ns. At fast_hot a 100 ns step onto the trigger's snap made the resistors'
* Newton iterates diverge, and the time step then shrank to nothing.

.control
set num_threads=1
save v(startb) v(out) v(vc) v(vdda)

* delay, repeat and droop at the corner's supply
let d1 = -1
let d2 = -1
let t_end = -1
let vc_a = -1
let vc_b = -1
tran 100n 640u 0 20n uic
let half = vecmax(v(vdda))/2
meas tran d1 trig v(startb) val=$&half rise=1 td=335u targ v(out) val=$&half rise=1 td=341u
meas tran d2 trig v(startb) val=$&half rise=2 td=335u targ v(out) val=$&half rise=1 td=491u
meas tran t_end when v(out)=$&half rise=1 td=341u
let delay_us = -1
if d1 > 0
  let delay_us = d1*1e6
  echo "delay_us = $&delay_us"
end
if d1 > 0 & d2 > 0
  let repeat_pct = 100*abs(d2 - d1)/d1
  echo "repeat_pct = $&repeat_pct"
end

* droop of vc with the sink off, as a share of the 1 nA tap
if t_end > 0
  let t_a = t_end + 5u
  let t_b = t_end + 35u
  if t_b < 480u
    meas tran vc_a find v(vc) at=$&t_a
    meas tran vc_b find v(vc) at=$&t_b
  end
  if vc_a > 0 & vc_b > 0
    let droop_pct = 100*1.05p*(vc_a - vc_b)/30u/1n
    echo "droop_pct = $&droop_pct"
  end
end
rusage time

* supply sweep
* each tran opens a plot of its own, so the three delays are read back from tran2 to tran4 at the end
foreach supply 1.08 1.2 1.32
  alterparam vdd = $supply
  reset
  tran 100n 510u 0 20n uic
  let ds = -1
  let half = $supply/2
  meas tran ds trig v(startb) val=$&half rise=1 td=335u targ v(out) val=$&half rise=1 td=341u
end
let d108 = tran2.ds
let d120 = tran3.ds
let d132 = tran4.ds
if d108 > 0 & d120 > 0 & d132 > 0
  let dmin = d108
  let dmax = d108
  if d120 < dmin
    let dmin = d120
  end
  if d132 < dmin
    let dmin = d132
  end
  if d120 > dmax
    let dmax = d120
  end
  if d132 > dmax
    let dmax = d132
  end
  let supply_shift_pct = 100*(dmax - dmin)/dmin
  echo "supply_shift_pct = $&supply_shift_pct"
end
rusage time
.endc
.end
