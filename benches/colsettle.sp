column settling after BOOST, four channels at code 16 on the macro's control path

* KLU and gear at reltol 1e-5, because slow_cold stalls the time step at 1e-4
.option klu method=gear reltol=1e-5

* supplies, PD falls at 10 us
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd_src 0 pwl(0 {vddd} 10u {vddd} 10.001u 0)
rpd pd_src pd_d 1k
cwire_pd pd_d 0 100f
xls_pd pd_d pd pdb vdda vddd 0 lshift
xheader vdda vsw pd header

* sequencer outputs through the CLAMP and BOOST level shifters
* clamp released 110 us and boost ended 170 us after PD falls, as the sequencer counts
vclamp clamp_src 0 pwl(0 {vddd} 120u {vddd} 120.001u 0)
rclamp clamp_src clamp_d 1k
vboost boost_src 0 pwl(0 {vddd} 180u {vddd} 180.001u 0)
rboost boost_src boost_d 1k
xls_clamp clamp_d clamp clampb vsw vddd 0 lshift
xls_boost boost_d boost boostb vsw vddd 0 lshift

* reference
xref vsw 0 pd pdb pb pc la la ref
xstartup vsw 0 pd pdb pb pc la alive startup
cwire_pb pb 0 200f
cwire_pc pc 0 200f
xswing vsw 0 pb pc vtop vbot swing
cwire_vtop vtop 0 200f
cwire_vbot vbot 0 200f

* code 16 on every channel, the code shifters follow the switched rail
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

* channels
xdac_x vsw 0 pb pc b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 pd dx dac5
xdac_y vsw 0 pb pc b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 pd dy dac5
xdac_p vsw 0 pb pc b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 pd dp dac5
xdac_h vsw 0 pb pc b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 pd dh dac5
xdist_x vsw 0 dx pb pc pd lx0 lx1 lx2 lx3 lx4 lx5 lx6 lx7 lxr dist
xdist_y vsw 0 dy pb pc pd ly0 ly1 ly2 ly3 ly4 ly5 ly6 ly7 0 dist
xdist_p vsw 0 dp pb pc pd lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 0 dist
xdist_h vsw 0 dh pb pc pd lh0 lh1 lh2 lh3 lh4 lh5 lh6 lh7 lhr dist
cwire_lx0 lx0 0 150f
cwire_lx1 lx1 0 150f
cwire_lx2 lx2 0 150f
cwire_lx3 lx3 0 150f
cwire_lx4 lx4 0 150f
cwire_lx5 lx5 0 150f
cwire_lx6 lx6 0 150f
cwire_lx7 lx7 0 150f
cwire_ly0 ly0 0 150f
cwire_ly1 ly1 0 150f
cwire_ly2 ly2 0 150f
cwire_ly3 ly3 0 150f
cwire_ly4 ly4 0 150f
cwire_ly5 ly5 0 150f
cwire_ly6 ly6 0 150f
cwire_ly7 ly7 0 150f
cwire_lp0 lp0 0 150f
cwire_lp1 lp1 0 150f
cwire_lp2 lp2 0 150f
cwire_lp3 lp3 0 150f
cwire_lp4 lp4 0 150f
cwire_lp5 lp5 0 150f
cwire_lp6 lp6 0 150f
cwire_lp7 lp7 0 150f
cwire_lh0 lh0 0 150f
cwire_lh1 lh1 0 150f
cwire_lh2 lh2 0 150f
cwire_lh3 lh3 0 150f
cwire_lh4 lh4 0 150f
cwire_lh5 lh5 0 150f
cwire_lh6 lh6 0 150f
cwire_lh7 lh7 0 150f
cwire_lxr lxr 0 50f
cwire_lhr lhr 0 50f

* receivers and columns
* all 36 receivers sit on BOOST, BOOSTB, CLAMP, CLAMPB, PB and PC, as in the macro
xrx_x0 vsw 0 lx0 pb pc clamp clampb boost boostb pd x0 rx
xrx_x1 vsw 0 lx1 pb pc clamp clampb boost boostb pd x1 rx
xrx_x2 vsw 0 lx2 pb pc clamp clampb boost boostb pd x2 rx
xrx_x3 vsw 0 lx3 pb pc clamp clampb boost boostb pd x3 rx
xrx_x4 vsw 0 lx4 pb pc clamp clampb boost boostb pd x4 rx
xrx_x5 vsw 0 lx5 pb pc clamp clampb boost boostb pd x5 rx
xrx_x6 vsw 0 lx6 pb pc clamp clampb boost boostb pd x6 rx
xrx_x7 vsw 0 lx7 pb pc clamp clampb boost boostb pd x7 rx
xrx_y0 vsw 0 ly0 pb pc clamp clampb boost boostb pd y0 rx
xrx_y1 vsw 0 ly1 pb pc clamp clampb boost boostb pd y1 rx
xrx_y2 vsw 0 ly2 pb pc clamp clampb boost boostb pd y2 rx
xrx_y3 vsw 0 ly3 pb pc clamp clampb boost boostb pd y3 rx
xrx_y4 vsw 0 ly4 pb pc clamp clampb boost boostb pd y4 rx
xrx_y5 vsw 0 ly5 pb pc clamp clampb boost boostb pd y5 rx
xrx_y6 vsw 0 ly6 pb pc clamp clampb boost boostb pd y6 rx
xrx_y7 vsw 0 ly7 pb pc clamp clampb boost boostb pd y7 rx
xrx_p0 vsw 0 lp0 pb pc clamp clampb boost boostb pd p0 rx
xrx_p1 vsw 0 lp1 pb pc clamp clampb boost boostb pd p1 rx
xrx_p2 vsw 0 lp2 pb pc clamp clampb boost boostb pd p2 rx
xrx_p3 vsw 0 lp3 pb pc clamp clampb boost boostb pd p3 rx
xrx_p4 vsw 0 lp4 pb pc clamp clampb boost boostb pd p4 rx
xrx_p5 vsw 0 lp5 pb pc clamp clampb boost boostb pd p5 rx
xrx_p6 vsw 0 lp6 pb pc clamp clampb boost boostb pd p6 rx
xrx_p7 vsw 0 lp7 pb pc clamp clampb boost boostb pd p7 rx
xrx_h0 vsw 0 lh0 pb pc clamp clampb boost boostb pd h0 rx
xrx_h1 vsw 0 lh1 pb pc clamp clampb boost boostb pd h1 rx
xrx_h2 vsw 0 lh2 pb pc clamp clampb boost boostb pd h2 rx
xrx_h3 vsw 0 lh3 pb pc clamp clampb boost boostb pd h3 rx
xrx_h4 vsw 0 lh4 pb pc clamp clampb boost boostb pd h4 rx
xrx_h5 vsw 0 lh5 pb pc clamp clampb boost boostb pd h5 rx
xrx_h6 vsw 0 lh6 pb pc clamp clampb boost boostb pd h6 rx
xrx_h7 vsw 0 lh7 pb pc clamp clampb boost boostb pd h7 rx
xrx_xr vsw 0 lxr pb pc clamp clampb boost boostb pd xr rx
xrx_hr vsw 0 lhr pb pc clamp clampb boost boostb pd hr rx

* column load as in benches/include/macro.sp
.subckt column tap pix vss
xd1 tap tap d2 vss sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2 d2 tap d3 vss sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3 d3 tap d4 vss sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd4 d4 tap vss vss sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
vmeter pix drain 0
xpixels drain tap vss vss sg13_lv_nmos w=0.15u l=20u m=127 as=0.045p ad=0.045p ps=0.9u pd=0.9u
cwire_column tap vss 0.3p
.ends column

vpix pix 0 {vdd/2}
xcol_x0 x0 pix 0 column
xcol_x1 x1 pix 0 column
xcol_x2 x2 pix 0 column
xcol_x3 x3 pix 0 column
xcol_x4 x4 pix 0 column
xcol_x5 x5 pix 0 column
xcol_x6 x6 pix 0 column
xcol_x7 x7 pix 0 column
xcol_y0 y0 pix 0 column
xcol_y1 y1 pix 0 column
xcol_y2 y2 pix 0 column
xcol_y3 y3 pix 0 column
xcol_y4 y4 pix 0 column
xcol_y5 y5 pix 0 column
xcol_y6 y6 pix 0 column
xcol_y7 y7 pix 0 column
xcol_p0 p0 pix 0 column
xcol_p1 p1 pix 0 column
xcol_p2 p2 pix 0 column
xcol_p3 p3 pix 0 column
xcol_p4 p4 pix 0 column
xcol_p5 p5 pix 0 column
xcol_p6 p6 pix 0 column
xcol_p7 p7 pix 0 column
xcol_h0 h0 pix 0 column
xcol_h1 h1 pix 0 column
xcol_h2 h2 pix 0 column
xcol_h3 h3 pix 0 column
xcol_h4 h4 pix 0 column
xcol_h5 h5 pix 0 column
xcol_h6 h6 pix 0 column
xcol_h7 h7 pix 0 column
* the replica taps see a column load in place of the replica pixel
xcol_xr xr pix 0 column
xcol_hr hr pix 0 column

.control
set num_threads=1
save i(v.xcol_x0.vmeter) i(v.xcol_y0.vmeter) v(lx0) v(x0)

* steps capped at 100 ns, because tt stalled near 24 us with 'timestep too small' at the PD shifter input
tran 0.2u 800u 0 100n
let pixel = i(v.xcol_x0.vmeter)

* final value from a flat record end
let final = -1
let before = -1
meas tran final find pixel at=800u
meas tran before find pixel at=700u
let drift_pct = 100*abs(final - before)/abs(final)
echo "last 100 us drift (%): $&drift_pct"

* boost state just before BOOST falls, and the column 2 us after
let during = -1
let landing = -1
meas tran during find pixel at=179.9u
meas tran landing find pixel at=182u
if final > 0 and drift_pct < 0.5
  let boost_pct = 100*(during - final)/final
  let landing_pct = 100*(landing - final)/final
  let step_pct = landing_pct - boost_pct
  echo "boost_pct = $&boost_pct"
  echo "landing_pct = $&landing_pct"
  echo "step_pct = $&step_pct"
end

* 300 us after PD falls, and the last entry into the 5% band
let at300 = -1
meas tran at300 find pixel at=310u
let deviation = abs(pixel - final)/final
let exit = -1
meas tran exit when deviation=0.05 cross=last from=120u
if final > 0 and drift_pct < 0.5 and at300 > 0
  let at300_pct = 100*(at300 - final)/final
  echo "at300_pct = $&at300_pct"
  if exit > 0
    let settle_us = (exit - 10u)*1e6
    echo "settle_us = $&settle_us"
  end
end
let final_na = final*1e9
echo "final_na = $&final_na"
let spread = i(v.xcol_y0.vmeter)[length(pixel)-1]/final
echo "y0 over x0 at record end: $&spread"
rusage time
.endc
.end
