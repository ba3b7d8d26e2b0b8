start-up of ref, startup and header from the zero-current state

* wake: vdda on, pd falls at 10 us
vdda_w vdda_w 0 {vdd}
vpd_w pd_w_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
vpdb_w pdb_w_src 0 pwl(0 0 10u 0 10.005u {vdd})
rpd_w pd_w_src pd_w 1k
rpdb_w pdb_w_src pdb_w 1k
xheader_w vdda_w vsw_w pd_w header
xref_w vsw_w 0 pd_w pdb_w pb_w pc_w ng_w ng_w ref
xstartup_w vsw_w 0 pd_w pdb_w pb_w pc_w ng_w alive_w startup

* ramp: pd low, vdda from 0 to vdd in 1 ms
vdda_r vdda_r 0 pwl(0 0 1m {vdd})
vpdb_r pdb_r_src 0 pwl(0 0 1m {vdd})
rpd_r 0 pd_r 1k
rpdb_r pdb_r_src pdb_r 1k
xheader_r vdda_r vsw_r pd_r header
xref_r vsw_r 0 pd_r pdb_r pb_r pc_r ng_r ng_r ref
xstartup_r vsw_r 0 pd_r pdb_r pb_r pc_r ng_r alive_r startup

* unit copies measured at 0.5 v, and the gates of 134 units on pb and pc
.subckt probe vdd pb pc out
vfeed vdd vu 0
xmu du pb vu vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmc dc pc du vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
vmeter dc out 0
xload_pb vdd pb vdd vdd sg13_lv_pmos w=1.25u l=4u m=134 as=0.375p ad=0.375p ps=3.1u pd=3.1u
xload_pc vdd pc vdd vdd sg13_lv_pmos w=1.25u l=1u m=134 as=0.375p ad=0.375p ps=3.1u pd=3.1u
cwire_pb pb 0 50f
cwire_pc pc 0 50f
.ends probe
vout out 0 0.5
xprobe_w vsw_w pb_w pc_w out probe
xprobe_r vsw_r pb_r pc_r out probe

.ic v(pb_w)={vdd} v(pc_w)={vdd} v(ng_w)=0 v(pb_r)=0 v(pc_r)=0 v(ng_r)=0

.control
set num_threads=1
save vdda_r vdda_w alive_w alive_r v.xprobe_w.vfeed#branch v.xprobe_r.vfeed#branch
tran 100n 1.6m
let iw = v.xprobe_w.vfeed#branch
let ir = v.xprobe_r.vfeed#branch
meas tran iw_wake find iw at=110u
meas tran iw_end find iw at=1.6m
meas tran ir_ramp find ir at=1.1m
meas tran ir_end find ir at=1.6m
meas tran supply find v(vdda_w) at=1m
let alive_half = v(alive_w)/supply
meas tran t_alive_w when alive_half=0.5 rise=1
meas tran t_alive_r when v(alive_r)=0.5 rise=1
if iw_end > 1e-11
  let wake_pct = 100*iw_wake/iw_end
  echo "wake_pct = $&wake_pct"
end
if ir_end > 1e-11
  let ramp_pct = 100*ir_ramp/ir_end
  echo "ramp_pct = $&ramp_pct"
end
let unit_pa = iw_end*1e12
echo "unit_pa = $&unit_pa"
if t_alive_w > 10u
  let alive_us = (t_alive_w - 10u)*1e6
  echo "alive_us = $&alive_us"
end
if t_alive_r > 0
  let alive_ramp_v = supply*t_alive_r/1m
  echo "alive_ramp_v = $&alive_ramp_v"
end
.endc
.end
