loop gain of the reference by tian's method

vdda vdda 0 {vdd}
vpd pd_src 0 0
vpdb pdb_src 0 {vdd}
rpd pd_src pd 1k
rpdb pdb_src pdb 1k
xheader vdda vsw pd header
xref vsw 0 pd pdb pb pc la lb ref
xstartup vsw 0 pd pdb pb pc la alive startup

* gates of 150 units on pb and pc, and one unit copy
xload_pb vsw pb vsw vsw sg13_lv_pmos w=1.25u l=4u m=150 as=0.375p ad=0.375p ps=3.1u pd=3.1u
xload_pc vsw pc vsw vsw sg13_lv_pmos w=1.25u l=1u m=150 as=0.375p ad=0.375p ps=3.1u pd=3.1u
cwire_pb pb 0 50f
cwire_pc pc 0 50f
vfeed vsw vu 0
xmu du pb vu vsw sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmc dc pc du vsw sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
vout dc 0 0.5

* loop broken between la (the diode of the r leg) and lb (the gate of the 2:1 output)
vloop la lb 0 ac 0
iinj 0 la dc 0 ac 0

* the zero-current state is also an operating point, so start from the running one
.nodeset v(la)=0.22 v(lb)=0.22 v(xref.nc)=0.55 v(xref.na)=0.22 v(xref.d2)={vdd-0.27} v(xref.rtop)={vdd-0.02} v(pb)={vdd-0.25} v(pc)={vdd-0.5}
+ v(xstartup.kickb)={vdd} v(xstartup.sense)={vdd-0.1} v(xstartup.senseb)=0 v(xstartup.ru)={vdd-0.1} v(alive)={vdd} v(du)={vdd-0.25}

.control
set num_threads=1
op
let unit = i(vfeed)
if unit < 1e-10
  echo "reference did not reach its running state"
  quit 1
end
alter @vloop[acmag] = 1
ac dec 20 0.1 1g
let v1 = v(la)
let i1 = vloop#branch
alter @vloop[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 1g
let v2 = v(la)
let i2 = vloop#branch
let loop = -1/(1-1/(2*(ac1.i1*v2-ac1.v1*i2)+ac1.v1+i2))
let gain = mag(loop)
let phase = 180*cph(loop)/pi
let peak = vecmax(gain)
let dc_gain = gain[0]
let dc_phase = phase[0]
echo "loop_dc_gain = $&dc_gain"
echo "loop_dc_phase_deg = $&dc_phase"
echo "loop_peak_gain = $&peak"
if peak < 1
  let pm_deg = 180
else
  meas ac f_unity when gain=1 fall=last
  meas ac phase_unity find phase at=f_unity
  let pm_deg = 180 + phase_unity
  while pm_deg > 180
    let pm_deg = pm_deg - 360
  end
end
echo "pm_deg = $&pm_deg"
.endc
.end
