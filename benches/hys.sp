replica delay at X code 16 against HYS codes 0 and 31

* gear with reltol 1e-4, or Sparse 1.3 in place of KLU, stalled the time step at the trip of the trigger
.option method=gear reltol=1e-5 klu


.param hys4=1 hys3=0 hys2=0 hys1=0 hys0=0

.include $ROOT/benches/include/replica.sp

* Steps are capped at 20 ns. At fast_hot a 100 ns step onto the trigger's snap made the resistors'
* Newton iterates diverge, and the time step then shrank to nothing.

.control
set num_threads=1
save v(startb) v(out) v(vdda)
let d16 = -1
let dh0 = -1
let dh31 = -1
tran 100n 510u 0 20n uic
let half = vecmax(v(vdda))/2
meas tran d16 trig v(startb) val=$&half rise=1 td=335u targ v(out) val=$&half rise=1 td=341u
alterparam hys4 = 0
reset
tran 100n 510u 0 20n uic
let half = vecmax(v(vdda))/2
let dh0 = -1
meas tran dh0 trig v(startb) val=$&half rise=1 td=335u targ v(out) val=$&half rise=1 td=341u
alterparam hys4 = 1
alterparam hys3 = 1
alterparam hys2 = 1
alterparam hys1 = 1
alterparam hys0 = 1
reset
tran 100n 510u 0 20n uic
let half = vecmax(v(vdda))/2
let dh31 = -1
meas tran dh31 trig v(startb) val=$&half rise=1 td=335u targ v(out) val=$&half rise=1 td=341u
* each tran opens a plot of its own, so the delays are read back from their plots
let d16 = tran1.d16
let dh0 = tran2.dh0
let dh31 = tran3.dh31
if d16 > 0 & dh0 > 0 & dh31 > 0
  let shift0 = abs(dh0 - d16)
  let shift31 = abs(dh31 - d16)
  let hys_shift_pct = 100*shift0/d16
  if shift31 > shift0
    let hys_shift_pct = 100*shift31/d16
  end
  echo "hys_shift_pct = $&hys_shift_pct"
end
rusage time

.endc
.end
