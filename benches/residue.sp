boost residue of one column, receiver and column drawn with mismatch

* KLU and gear at reltol 1e-5, as in the column settling bench
.option klu method=gear reltol=1e-5

* supplies, PD falls at 10 us
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd_src 0 pwl(0 {vddd} 10u {vddd} 10.005u 0)
rpd pd_src pd_d 1k
cwire_pd pd_d 0 100f
xls_pd pd_d pd pdb vdda vddd 0 lshift
xheader vdda vsw pd header

* clamp released 110 us and boost ended 170 us after PD falls, as the sequencer counts
vclamp clamp_src 0 pwl(0 {vddd} 120u {vddd} 120.005u 0)
rclamp clamp_src clamp_d 1k
vboost boost_src 0 pwl(0 {vddd} 180u {vddd} 180.005u 0)
rboost boost_src boost_d 1k
xls_clamp clamp_d clamp clampb vsw vddd 0 lshift
xls_boost boost_d boost boostb vsw vddd 0 lshift

* the other 35 receivers load the control nets with their gates and wire
cload_clamp clamp 0 150f
cload_clampb clampb 0 150f
cload_boost boost 0 100f
cload_boostb boostb 0 150f

* reference
xref vsw 0 pd pdb pb pc la la ref
xstartup vsw 0 pd pdb pb pc la alive startup
cwire_pb pb 0 200f
cwire_pc pc 0 200f

* x channel at code 16, lines other than line 0 end on the supply
rhigh4 vsw b4 1k
rhighb0 vsw bb0 1k
rhighb1 vsw bb1 1k
rhighb2 vsw bb2 1k
rhighb3 vsw bb3 1k
rlow0 b0 0 1k
rlow1 b1 0 1k
rlow2 b2 0 1k
rlow3 b3 0 1k
rlowb4 bb4 0 1k
xdac vsw 0 pb pc b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 pd out dac5
xdist vsw 0 out pb pc pd line vdda vdda vdda vdda vdda vdda vdda vdda dist
cwire_line line 0 150f
xrx vsw 0 line pb pc clamp clampb boost boostb pd tap rx

* column, every diode device drawn on its own
xd0_0 tap tap n0_1 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd0_1 n0_1 tap n0_2 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd0_2 n0_2 tap n0_3 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd0_3 n0_3 tap 0 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd1_0 tap tap n1_1 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd1_1 n1_1 tap n1_2 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd1_2 n1_2 tap n1_3 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd1_3 n1_3 tap 0 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2_0 tap tap n2_1 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2_1 n2_1 tap n2_2 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2_2 n2_2 tap n2_3 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2_3 n2_3 tap 0 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3_0 tap tap n3_1 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3_1 n3_1 tap n3_2 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3_2 n3_2 tap n3_3 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3_3 n3_3 tap 0 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* the pixels enter only through their ratio to the final value, so one kit instance carries all 127
vpix pix drain 0
xpixels drain tap 0 0 sg13_lv_nmos w=0.15u l=20u m=127 as=0.045p ad=0.045p ps=0.9u pd=0.9u
vpix_supply pix 0 {vdd/2}
cwire_column tap 0 0.3p

.control
set num_threads=1
save i(vpix) v(tap)

* steps capped at 100 ns, because some seeds stalled near 108 us at slow_cold with 'timestep too small'
tran 0.2u 600u 0 100n
let pixel = i(vpix)

* final value from a flat record end
let final = -1
let before = -1
meas tran final find pixel at=600u
meas tran before find pixel at=500u
let drift_pct = 100*abs(final - before)/abs(final)
echo "last 100 us drift (%): $&drift_pct"

* boost state just before BOOST falls, the column 2 us after, and the last entry into the 5% band
let during = -1
let landing = -1
meas tran during find pixel at=179.9u
meas tran landing find pixel at=182u
let deviation = abs(pixel - final)/final
let exit = -1
meas tran exit when deviation=0.05 cross=last from=180u
if final > 0 and drift_pct < 0.5 and during > 0 and landing > 0
  let boost_pct = 100*(during - final)/final
  let landing_pct = 100*(landing - final)/final
  echo "boost_pct = $&boost_pct"
  echo "landing_pct = $&landing_pct"
  if exit > 0
    let settle_us = (exit - 180u)*1e6
  else
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
let final_na = final*1e9
echo "final_na = $&final_na"
rusage time
.endc
.end
