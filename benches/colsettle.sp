column settling after BOOST, one receiver at code 16

* supplies and power-down, PD falls at 5 us
vdda vdda 0 {vdd}
vpix pix 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
rpd pd_src pd 1k
vpdb pdb_src 0 pwl(0 0 5u 0 5.005u {vdd})
rpdb pdb_src pdb 1k

* clamp released 100 us and boost ended 160 us after PD falls, as the sequencer counts
vclamp clamp_src 0 pwl(0 {vdd} 105u {vdd} 105.005u 0)
rclamp clamp_src clamp 1k
vclampb clampb_src 0 pwl(0 0 105u 0 105.005u {vdd})
rclampb clampb_src clampb 1k
vboost boost_src 0 pwl(0 {vdd} 165u {vdd} 165.005u 0)
rboost boost_src boost 1k
vboostb boostb_src 0 pwl(0 0 165u 0 165.005u {vdd})
rboostb boostb_src boostb 1k

* code 16
vhigh high_src 0 {vdd}
rb4 high_src b4 1k
rbb0 high_src bb0 1k
rbb1 high_src bb1 1k
rbb2 high_src bb2 1k
rbb3 high_src bb3 1k
rb0 b0 0 1k
rb1 b1 0 1k
rb2 b2 0 1k
rb3 b3 0 1k
rbb4 bb4 0 1k

* reference
xheader vdda vdd pd header
xref vdd 0 pd pdb pb pc la la ref
xstartup vdd 0 pd pdb pb pc la alive startup

* one channel, line 0 to the receiver, the other lines end on the supply
xdac vdd 0 pb pc b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 pd out dac5
xdist vdd 0 out pb pc pd line vdda vdda vdda vdda vdda vdda vdda vdda dist
xrx vdd 0 line pb pc clamp clampb boost boostb pd tap rx
xcolumn tap pix column

* column load
.subckt column tap pix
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
vpix pix drain 0
xpix drain tap 0 0 sg13_lv_nmos w=0.15u l=20u m=127 as=0.045p ad=0.045p ps=0.9u pd=0.9u
cwire_column tap 0 0.3p
.ends column

.control
set num_threads=1
save v.xcolumn.vpix#branch out line tap
tran 0.5u 600u
let pixel = v.xcolumn.vpix#branch

* final value from a flat record end
let final = -1
let before = -1
meas tran final find pixel at=600u
meas tran before find pixel at=500u
let drift = abs(final - before)/abs(final)
let flat = 0
if final > 0 and drift < 0.005
  let flat = 1
end
let drift_pct = 100*drift
echo "last 100 us drift (%): $&drift_pct"

* last exit from the 5% band after BOOST falls
let deviation = abs(pixel - final)/final
let at_boost = -1
meas tran at_boost find deviation at=165.005u
let exit = -1
meas tran exit when deviation=0.05 cross=last from=165.005u
let settle = -1
if exit > 0
  let settle = (exit - 165.005u)*1e6
else
  if at_boost >= 0 and at_boost < 0.05
    let settle = 0
  end
end
if flat = 1 and settle >= 0
  echo "settle_us = $&settle"
  let release = settle + 60
  echo "after release (us): $&release"
end

* upstream nodes within 1.5 mV of their final value, about 5% of their current, from PD falling
foreach node out line
  let wave = v($node)
  let end_value = -1
  meas tran end_value find wave at=600u
  let off = abs(wave - end_value)
  let leave = -1
  meas tran leave when off=1.5m cross=last
  if leave > 0
    let upstream = (leave - 5u)*1e6
    echo "$node settles (us after PD falls): $&upstream"
  end
end
let pixel_na = final*1e9
echo "pixel current at record end (nA): $&pixel_na"
.endc
.end
