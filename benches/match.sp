tap mismatch of the X channel at code 1

* supplies, power-down released
vdda vdda 0 {vdd}
vpix pix 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k

* taps released
vlow low_src 0 0
vhigh high_src 0 {vdd}
rclamp low_src clamp 1k
rclampb high_src clampb 1k

* boost, on at the start of the sweep and released at its end
* The operating point is found with boost on, because with the boost units idle it fails or
* settles in the zero-current state of the reference for some seeds. The sweep then walks boost
* off in small steps, each starting from the one before.
vrelease release 0 1
eboost boost_src 0 vol='{vdd}*v(release)'
eboostb boostb_src 0 vol='{vdd}*(1 - v(release))'
rboost boost_src boost 1k
rboostb boostb_src boostb 1k

* code 1
rb0 high_src b0 1k
rbb0 low_src bb0 1k
rb1 low_src b1 1k
rbb1 high_src bb1 1k
rb2 low_src b2 1k
rbb2 high_src bb2 1k
rb3 low_src b3 1k
rbb3 high_src bb3 1k
rb4 low_src b4 1k
rbb4 high_src bb4 1k

* reference
xheader vdda vdd pd header
xref vdd 0 pd pdb pb pc la la ref
xstartup vdd 0 pd pdb pb pc la alive startup

.include $ROOT/benches/include/unit_law.sp

* newton limits
* Newton is given 500 iterations at the operating point and at each step, because source stepping ends
* about 1% off the Newton solution in the reference and up to 3% in the taps, and the transient fallback
* leaves the unit copy far off its law.
.option itl1=500 itl2=500

* x channel, the replica line ends on the supply
xdac vdd 0 pb pc b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 pd out dac5
xdist vdd 0 out pb pc pd l0 l1 l2 l3 l4 l5 l6 l7 vdda dist
xrx0 vdd 0 l0 pb pc clamp clampb boost boostb pd tap0 rx
xrx1 vdd 0 l1 pb pc clamp clampb boost boostb pd tap1 rx
xrx2 vdd 0 l2 pb pc clamp clampb boost boostb pd tap2 rx
xrx3 vdd 0 l3 pb pc clamp clampb boost boostb pd tap3 rx
xrx4 vdd 0 l4 pb pc clamp clampb boost boostb pd tap4 rx
xrx5 vdd 0 l5 pb pc clamp clampb boost boostb pd tap5 rx
xrx6 vdd 0 l6 pb pc clamp clampb boost boostb pd tap6 rx
xrx7 vdd 0 l7 pb pc clamp clampb boost boostb pd tap7 rx
xcolumn0 tap0 pix column
xcolumn1 tap1 pix column
xcolumn2 tap2 pix column
xcolumn3 tap3 pix column
xcolumn4 tap4 pix column
xcolumn5 tap5 pix column
xcolumn6 tap6 pix column
xcolumn7 tap7 pix column

* column load
.subckt column tap pix
vtap tap top 0
xd0_0 top top n0_1 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd0_1 n0_1 top n0_2 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd0_2 n0_2 top n0_3 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd0_3 n0_3 top 0 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd1_0 top top n1_1 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd1_1 n1_1 top n1_2 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd1_2 n1_2 top n1_3 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd1_3 n1_3 top 0 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2_0 top top n2_1 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2_1 n2_1 top n2_2 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2_2 n2_2 top n2_3 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2_3 n2_3 top 0 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3_0 top top n3_1 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3_1 n3_1 top n3_2 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3_2 n3_2 top n3_3 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3_3 n3_3 top 0 0 sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
vpix pix drain 0
xpix drain top 0 0 sg13_lv_nmos w=0.15u l=20u m=127 as=0.045p ad=0.045p ps=0.9u pd=0.9u
cwire_column top 0 0.3p
.ends column

* A 62.5 pA tap takes milliseconds to settle in a transient, so code 1 is a dc sweep. It counts
* only while a unit copy of the reference is within 20% of the law, which the zero-current state
* of the reference would not meet.
.control
set num_threads=1
dc vrelease 1 0 -0.03125
let last = length(v(release)) - 1
let headroom = vecmin(v(vdd) - pb)

* unit current against the law at every point
let law = -blaw#branch[0]/104
let unit_low = vecmin(vunit#branch)/law
let unit_high = vecmax(vunit#branch)/law
let unit_pa = vunit#branch[last]*1e12
let law_pa = law*1e12
echo "unit_pa = $&unit_pa"
echo "unit_law_pa = $&law_pa"
echo "unit current over the sweep against the law: $&unit_low to $&unit_high"

let first_tap = v.xcolumn0.vtap#branch[last]
let last_tap = v.xcolumn7.vtap#branch[last]
let mean = (first_tap + last_tap)/2
let first_pa = first_tap*1e12
let last_pa = last_tap*1e12
echo "taps 0 and 7 at code 1 (pA): $&first_pa $&last_pa"
if unit_low > 0.8 and unit_high < 1.2 and headroom > 0.05 and mean > 0
  let tap_dev_pct = 100*(first_tap - last_tap)/(sqrt(2)*mean)
  echo "tap_dev_pct = $&tap_dev_pct"
end
.endc
.end
