DNL of the four channels, codes 0 to 31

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
rboost boost_src boost 1k
rboostb boostb_src boostb 1k

* sweep variable, boost released from 32 to 31, then the codes
* The operating point is found with boost on, because the idle boost units make it fail for
* some seeds. Between two codes the bits move in a straight line to the next code, since Newton
* fails on a whole code step and gmin stepping can then land in the zero-current state of the
* reference. Only whole codes are kept.
* Below code 1 each channel in turn walks to code 0 and back while the others hold code 1 (x
* from sweep point 1 to -1, y from -1 to -3, w from -3 to -5, h from -5 to -6). At slow_cold Newton
* fails wherever two or more channels carry no current at once, and the fallbacks then end in the
* zero-current state.
vcode code 0 32
eboost boost_src 0 vol='{vdd}*min(max(v(code) - 31, 0), 1)'
eboostb boostb_src 0 vol='{vdd} - v(boost_src)'
.func digit(n, w) = floor(n/w + 0.01) - 2*floor(n/(2*w) + 0.01)
.func bit(c, w) = (1 - c + floor(c))*digit(floor(c), w) + (c - floor(c))*digit(floor(c) + 1, w)
.func channel_code(s, k) = min(max(s, min(abs(s + 2*k), 1)), 31)

* bits of channel x
eb0_x b0_x_src 0 vol='{vdd}*bit(channel_code(v(code), 0), 1)'
ebb0_x bb0_x_src 0 vol='{vdd} - v(b0_x_src)'
eb1_x b1_x_src 0 vol='{vdd}*bit(channel_code(v(code), 0), 2)'
ebb1_x bb1_x_src 0 vol='{vdd} - v(b1_x_src)'
eb2_x b2_x_src 0 vol='{vdd}*bit(channel_code(v(code), 0), 4)'
ebb2_x bb2_x_src 0 vol='{vdd} - v(b2_x_src)'
eb3_x b3_x_src 0 vol='{vdd}*bit(channel_code(v(code), 0), 8)'
ebb3_x bb3_x_src 0 vol='{vdd} - v(b3_x_src)'
eb4_x b4_x_src 0 vol='{vdd}*bit(channel_code(v(code), 0), 16)'
ebb4_x bb4_x_src 0 vol='{vdd} - v(b4_x_src)'
rb0_x b0_x_src b0_x 1k
rb1_x b1_x_src b1_x 1k
rb2_x b2_x_src b2_x 1k
rb3_x b3_x_src b3_x 1k
rb4_x b4_x_src b4_x 1k
rbb0_x bb0_x_src bb0_x 1k
rbb1_x bb1_x_src bb1_x 1k
rbb2_x bb2_x_src bb2_x 1k
rbb3_x bb3_x_src bb3_x 1k
rbb4_x bb4_x_src bb4_x 1k

* bits of channel y
eb0_y b0_y_src 0 vol='{vdd}*bit(channel_code(v(code), 1), 1)'
ebb0_y bb0_y_src 0 vol='{vdd} - v(b0_y_src)'
eb1_y b1_y_src 0 vol='{vdd}*bit(channel_code(v(code), 1), 2)'
ebb1_y bb1_y_src 0 vol='{vdd} - v(b1_y_src)'
eb2_y b2_y_src 0 vol='{vdd}*bit(channel_code(v(code), 1), 4)'
ebb2_y bb2_y_src 0 vol='{vdd} - v(b2_y_src)'
eb3_y b3_y_src 0 vol='{vdd}*bit(channel_code(v(code), 1), 8)'
ebb3_y bb3_y_src 0 vol='{vdd} - v(b3_y_src)'
eb4_y b4_y_src 0 vol='{vdd}*bit(channel_code(v(code), 1), 16)'
ebb4_y bb4_y_src 0 vol='{vdd} - v(b4_y_src)'
rb0_y b0_y_src b0_y 1k
rb1_y b1_y_src b1_y 1k
rb2_y b2_y_src b2_y 1k
rb3_y b3_y_src b3_y 1k
rb4_y b4_y_src b4_y 1k
rbb0_y bb0_y_src bb0_y 1k
rbb1_y bb1_y_src bb1_y 1k
rbb2_y bb2_y_src bb2_y 1k
rbb3_y bb3_y_src bb3_y 1k
rbb4_y bb4_y_src bb4_y 1k

* bits of channel w
eb0_w b0_w_src 0 vol='{vdd}*bit(channel_code(v(code), 2), 1)'
ebb0_w bb0_w_src 0 vol='{vdd} - v(b0_w_src)'
eb1_w b1_w_src 0 vol='{vdd}*bit(channel_code(v(code), 2), 2)'
ebb1_w bb1_w_src 0 vol='{vdd} - v(b1_w_src)'
eb2_w b2_w_src 0 vol='{vdd}*bit(channel_code(v(code), 2), 4)'
ebb2_w bb2_w_src 0 vol='{vdd} - v(b2_w_src)'
eb3_w b3_w_src 0 vol='{vdd}*bit(channel_code(v(code), 2), 8)'
ebb3_w bb3_w_src 0 vol='{vdd} - v(b3_w_src)'
eb4_w b4_w_src 0 vol='{vdd}*bit(channel_code(v(code), 2), 16)'
ebb4_w bb4_w_src 0 vol='{vdd} - v(b4_w_src)'
rb0_w b0_w_src b0_w 1k
rb1_w b1_w_src b1_w 1k
rb2_w b2_w_src b2_w 1k
rb3_w b3_w_src b3_w 1k
rb4_w b4_w_src b4_w 1k
rbb0_w bb0_w_src bb0_w 1k
rbb1_w bb1_w_src bb1_w 1k
rbb2_w bb2_w_src bb2_w 1k
rbb3_w bb3_w_src bb3_w 1k
rbb4_w bb4_w_src bb4_w 1k

* bits of channel h
eb0_h b0_h_src 0 vol='{vdd}*bit(channel_code(v(code), 3), 1)'
ebb0_h bb0_h_src 0 vol='{vdd} - v(b0_h_src)'
eb1_h b1_h_src 0 vol='{vdd}*bit(channel_code(v(code), 3), 2)'
ebb1_h bb1_h_src 0 vol='{vdd} - v(b1_h_src)'
eb2_h b2_h_src 0 vol='{vdd}*bit(channel_code(v(code), 3), 4)'
ebb2_h bb2_h_src 0 vol='{vdd} - v(b2_h_src)'
eb3_h b3_h_src 0 vol='{vdd}*bit(channel_code(v(code), 3), 8)'
ebb3_h bb3_h_src 0 vol='{vdd} - v(b3_h_src)'
eb4_h b4_h_src 0 vol='{vdd}*bit(channel_code(v(code), 3), 16)'
ebb4_h bb4_h_src 0 vol='{vdd} - v(b4_h_src)'
rb0_h b0_h_src b0_h 1k
rb1_h b1_h_src b1_h 1k
rb2_h b2_h_src b2_h 1k
rb3_h b3_h_src b3_h 1k
rb4_h b4_h_src b4_h 1k
rbb0_h bb0_h_src bb0_h 1k
rbb1_h bb1_h_src bb1_h 1k
rbb2_h bb2_h_src bb2_h 1k
rbb3_h bb3_h_src bb3_h 1k
rbb4_h bb4_h_src bb4_h 1k

* reference
xheader vdda vdd pd header
xref vdd 0 pd pdb pb pc la la ref
xstartup vdd 0 pd pdb pb pc la alive startup

.include $ROOT/benches/include/unit_law.sp

* lines other than line 0 end on the supply, since open cascode drains leave the dc sweep singular

* channel x
xdac_x vdd 0 pb pc b0_x b1_x b2_x b3_x b4_x bb0_x bb1_x bb2_x bb3_x bb4_x pd out_x dac5
xdist_x vdd 0 out_x pb pc pd l0_x vdda vdda vdda vdda vdda vdda vdda vdda dist
xrx_x vdd 0 l0_x pb pc clamp clampb boost boostb pd tap_x rx
xcolumn_x tap_x pix column

* channel y
xdac_y vdd 0 pb pc b0_y b1_y b2_y b3_y b4_y bb0_y bb1_y bb2_y bb3_y bb4_y pd out_y dac5
xdist_y vdd 0 out_y pb pc pd l0_y vdda vdda vdda vdda vdda vdda vdda vdda dist
xrx_y vdd 0 l0_y pb pc clamp clampb boost boostb pd tap_y rx
xcolumn_y tap_y pix column

* channel w
xdac_w vdd 0 pb pc b0_w b1_w b2_w b3_w b4_w bb0_w bb1_w bb2_w bb3_w bb4_w pd out_w dac5
xdist_w vdd 0 out_w pb pc pd l0_w vdda vdda vdda vdda vdda vdda vdda vdda dist
xrx_w vdd 0 l0_w pb pc clamp clampb boost boostb pd tap_w rx
xcolumn_w tap_w pix column

* channel h
xdac_h vdd 0 pb pc b0_h b1_h b2_h b3_h b4_h bb0_h bb1_h bb2_h bb3_h bb4_h pd out_h dac5
xdist_h vdd 0 out_h pb pc pd l0_h vdda vdda vdda vdda vdda vdda vdda vdda dist
xrx_h vdd 0 l0_h pb pc clamp clampb boost boostb pd tap_h rx
xcolumn_h tap_h pix column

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

* The column node of a 62.5 pA tap takes milliseconds to settle in a transient, and the
* tap current seen through it lags by up to 5%, so the codes are a dc sweep. It counts only
* while a unit copy of the reference is within 20% of the law at every point, which the
* zero-current state of the reference would not meet.
* Newton gets 500 iterations, as in the match bench, because at slow_cold the first point otherwise
* left it for gmin stepping and ended off the reference's law
.option itl1=500 itl2=500

.control
set num_threads=1
dc vcode 32 -6 -0.03125
let supply = v(vdda)[0]
let headroom = vecmin(v(vdd) - pb)
let alive_min = vecmin(v(alive))
echo "lowest ALIVE over the sweep (V): $&alive_min"

* unit current against the law at every code
let law = -blaw#branch[0]/104
let unit_low = vecmin(vunit#branch)/law
let unit_high = vecmax(vunit#branch)/law
let unit_pa = vunit#branch[512]*1e12
let law_pa = law*1e12
echo "unit_pa = $&unit_pa"
echo "unit_law_pa = $&law_pa"
echo "unit current over the sweep against the law: $&unit_low to $&unit_high"
let ratio = vunit#branch/law
let highest_off = -9
let index = 0
while index < length(ratio)
  if ratio[index] < 0.8 or ratio[index] > 1.2
    if v(code)[index] > highest_off
      let highest_off = v(code)[index]
    end
  end
  let index = index + 1
end
echo "highest sweep point with the unit copy off its law (-9 for none): $&highest_off"

* taps, code 0 of each channel where it alone is at code 0
let current = vector(128)*0
let current[0] = v.xcolumn_x.vtap#branch[1024]
let current[32] = v.xcolumn_y.vtap#branch[1088]
let current[64] = v.xcolumn_w.vtap#branch[1152]
let current[96] = v.xcolumn_h.vtap#branch[1216]
let code = 1
while code < 32
  let current[0+code] = v.xcolumn_x.vtap#branch[32*(32-code)]
  let current[32+code] = v.xcolumn_y.vtap#branch[32*(32-code)]
  let current[64+code] = v.xcolumn_w.vtap#branch[32*(32-code)]
  let current[96+code] = v.xcolumn_h.vtap#branch[32*(32-code)]
  let code = code + 1
end

* dnl of each channel
let worst = 0
let missing = 0
let channel = 0
while channel < 4
  let base = 32*channel
  let lsb = (current[base+31] - current[base])/31
  if lsb <= 0
    let missing = missing + 1
  end
  let code = 1
  while code < 32
    let step = (current[base+code] - current[base+code-1])/lsb - 1
    if abs(step) > worst
      let worst = abs(step)
    end
    let code = code + 1
  end
  let channel = channel + 1
end

* tap table for the datasheet's transfer plot, x, y, w and h from code 0 to 31
print current > dnl_taps.txt

let zero = current[0]*1e12
let low = current[1]*1e12
let mid = current[2]*1e12
let high = current[3]*1e12
echo "channel x tap at codes 0, 1, 2, 3 (pA): $&zero $&low $&mid $&high"
let zero_y = current[32]*1e12
let zero_w = current[64]*1e12
let zero_h = current[96]*1e12
echo "taps of channels y, w and h at code 0 (pA): $&zero_y $&zero_w $&zero_h"
let tap16 = current[16]*1e9
let tap31 = current[31]*1e9
echo "tap_x_code16_na = $&tap16"
echo "tap_x_code31_na = $&tap31"
if unit_low > 0.8 and unit_high < 1.2 and headroom > 0.05 and missing = 0
  echo "worst_lsb = $&worst"
end
.endc
.end
