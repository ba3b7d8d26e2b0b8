tap mismatch of the X channel at code 1

* supplies, power-down released
vdda vdda 0 {vdd}
vpix pix 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k

* taps released, boost off
vlow low_src 0 0
vhigh high_src 0 {vdd}
rclamp low_src clamp 1k
rclampb high_src clampb 1k
rboost low_src boost 1k
rboostb high_src boostb 1k

* code bits from the swept code, half a step off so that floor() never sits on an integer
vcode code 0 1
eb0 b0_src 0 vol='{vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))'
ebb0 bb0_src 0 vol='{vdd} - v(b0_src)'
eb1 b1_src 0 vol='{vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))'
ebb1 bb1_src 0 vol='{vdd} - v(b1_src)'
eb2 b2_src 0 vol='{vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))'
ebb2 bb2_src 0 vol='{vdd} - v(b2_src)'
eb3 b3_src 0 vol='{vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))'
ebb3 bb3_src 0 vol='{vdd} - v(b3_src)'
eb4 b4_src 0 vol='{vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))'
ebb4 bb4_src 0 vol='{vdd} - v(b4_src)'
rb0 b0_src b0 1k
rbb0 bb0_src bb0 1k
rb1 b1_src b1 1k
rbb1 bb1_src bb1 1k
rb2 b2_src b2 1k
rbb2 bb2_src bb2 1k
rb3 b3_src b3 1k
rbb3 bb3_src bb3 1k
rb4 b4_src b4 1k
rbb4 bb4_src bb4 1k

* reference
xheader vdda vdd pd header
xref vdd 0 pd pdb pb pc la la ref
xstartup vdd 0 pd pdb pb pc la alive startup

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

* A 62.5 pA tap takes milliseconds to settle in a transient, so code 1 is the last point of
* a dc sweep that walks down from 31, each point starting from the one before. It counts
* only while the unit mirror conducts, which the zero-current state of the reference would not.
.control
set num_threads=1
dc vcode 31 1 -5
let headroom = vecmin(v(vdd) - pb)
let last = length(v(code)) - 1
let first_tap = v.xcolumn0.vtap#branch[last]
let last_tap = v.xcolumn7.vtap#branch[last]
let mean = (first_tap + last_tap)/2
let first_pa = first_tap*1e12
let last_pa = last_tap*1e12
echo "taps 0 and 7 at code 1 (pA): $&first_pa $&last_pa"
if headroom > 0.05 and mean > 0
  let tap_dev_pct = 100*(first_tap - last_tap)/(sqrt(2)*mean)
  echo "tap_dev_pct = $&tap_dev_pct"
end
.endc
.end
