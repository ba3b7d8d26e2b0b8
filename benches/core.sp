drawn core from the zero-current state, one x receiver tile's tap current after PD falls

.option klu method=gear reltol=1e-5

* supplies from 0 in 10 us with PD high, PD falls at 30 us
vdda vdda 0 pwl(0 0 10u {vdd})
vpd pd_src 0 pwl(0 0 10u {vdd} 30u {vdd} 30.005u 0)
rpd pd_src pd 1k
cwire_pd pd 0 500f
vpdb pdb_src 0 pwl(0 0 30u 0 30.005u {vdd})
rpdb pdb_src pdb 1k
cwire_pdb pdb 0 500f

* the tile runs unclamped and without boost from the start, so the figure is the core's own wake
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k
vclampb clampb_src 0 pwl(0 0 10u {vdd})
rclampb clampb_src clampb 1k
vboost boost_src 0 0
rboost boost_src boost 1k
vboostb boostb_src 0 pwl(0 0 10u {vdd})
rboostb boostb_src boostb 1k
cwire_clamp clamp 0 150f
cwire_clampb clampb 0 150f
cwire_boost boost 0 100f
cwire_boostb boostb 0 150f

* reference and start-up on the switched rail
xheader vdda vsw pd header
xref vsw 0 pd pdb pb pc la la ref
xstartup vsw 0 pd pdb pb pc la alive startup
cwire_pb pb 0 200f
cwire_pc pc 0 200f

* x channel at code 16, the other lines end on the supply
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
vtap tap column 0

* column of 127 pixels and its diode of 4 x 4 pixel devices, the tile's load
xd1 column column d2 0 sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2 d2 column d3 0 sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3 d3 column d4 0 sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd4 d4 column 0 0 sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
vpix pix drain 0
xpixels drain column 0 0 sg13_lv_nmos w=0.15u l=20u m=127 as=0.045p ad=0.045p ps=0.9u pd=0.9u
vpix_supply pix 0 {vdd/2}
cwire_column column 0 0.3p

.control
set num_threads=1
save i(vtap) v(vdda)
tran 0.5u 830u 0 200n uic
let tap = i(vtap)

* final value from a flat record end
* without BOOST the column takes about 600 us to charge at slow_cold, and while it rises part of the
* tile's current charges the gates of its own pixel copies, so the record runs to 830 us
let final = -1
let before = -1
let woken = -1
meas tran final find tap at=830u
meas tran before find tap at=730u
meas tran woken find tap at=130u
let drift_pct = 100*abs(final - before)/abs(final)
echo "last 100 us drift (%): $&drift_pct"
if final > 0 and drift_pct < 0.5 and woken > -1
  let wake_pct = 100*woken/final
  echo "wake_pct = $&wake_pct"
end
let final_na = final*1e9
echo "final_na = $&final_na"
rusage time
.endc
.end
