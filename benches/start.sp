start-up of ref, startup and header from the zero-current state

* wake: vdda on, pd falls at 10 us, ready rises at 400 us
vdda_w vdda_w 0 {vdd}
vpd_w pd_w_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
vpdb_w pdb_w_src 0 pwl(0 0 10u 0 10.005u {vdd})
vready_w ready_w_src 0 pwl(0 0 400u 0 400.005u {vdd})
rpd_w pd_w_src pd_w 1k
rpdb_w pdb_w_src pdb_w 1k
rready_w ready_w_src ready_w 1k
cwire_pd_w pd_w 0 500f
xheader_w vdda_w vsw_w pd_w header
xref_w vsw_w 0 pd_w pdb_w pb_w pc_w la_w la_w ref
xstartup_w vsw_w 0 pd_w pdb_w pb_w pc_w la_w alive_w startup
xrising_w vsw_w 0 vdda_w pd_w pb_w ready_w rising_w rising

* ramp: pd low, vdda from 0 to vdd in 1 ms
vdda_r vdda_r 0 pwl(0 0 1m {vdd})
vpdb_r pdb_r_src 0 pwl(0 0 1m {vdd})
rpd_r 0 pd_r 1k
rpdb_r pdb_r_src pdb_r 1k
rready_r 0 ready_r 1k
cwire_pd_r pd_r 0 500f
xheader_r vdda_r vsw_r pd_r header
xref_r vsw_r 0 pd_r pdb_r pb_r pc_r la_r la_r ref
xstartup_r vsw_r 0 pd_r pdb_r pb_r pc_r la_r alive_r startup
xrising_r vsw_r 0 vdda_r pd_r pb_r ready_r rising_r rising

* settled: pd low and vdda on throughout, the core set conducting by .ic, ready high
vdda_s vdda_s 0 {vdd}
rpd_s 0 pd_s 1k
vpdb_s pdb_s_src 0 {vdd}
rpdb_s pdb_s_src pdb_s 1k
rready_s pdb_s_src ready_s 1k
cwire_pd_s pd_s 0 500f
xheader_s vdda_s vsw_s pd_s header
xref_s vsw_s 0 pd_s pdb_s pb_s pc_s la_s la_s ref
xstartup_s vsw_s 0 pd_s pdb_s pb_s pc_s la_s alive_s startup
xrising_s vsw_s 0 vdda_s pd_s pb_s ready_s rising_s rising

* a unit copy into 800 megohm (0.5 v at tt), and the gates of 150 units on pb and pc
* the load goes to ground rather than to a fixed 0.5 v, which would forward-bias the drain into a rail that is still low.
.subckt probe vdd pb pc
vfeed vdd vu 0
xmu du pb vu vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmc dc pc du vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
rload dc 0 800meg
xload_pb vdd pb vdd vdd sg13_lv_pmos w=1.25u l=4u m=150 as=0.375p ad=0.375p ps=3.1u pd=3.1u
xload_pc vdd pc vdd vdd sg13_lv_pmos w=1.25u l=1u m=150 as=0.375p ad=0.375p ps=3.1u pd=3.1u
cwire_pb pb 0 50f
cwire_pc pc 0 50f
.ends probe
xprobe_w vsw_w pb_w pc_w probe
xprobe_r vsw_r pb_r pc_r probe
xprobe_s vsw_s pb_s pc_s probe

* header drop at the macro's 0.5 ua, and its leakage with pd high into a grounded rail
vdda_h vdda_h 0 {vdd}
xheader_d vdda_h vsw_d pd_r header
iload_d vsw_d 0 0.5u
vpd_l pd_l_src 0 {vdd}
rpd_l pd_l_src pd_l 1k
xheader_l vdda_h vsw_l pd_l header
vleak vsw_l 0 0

* thermal voltage at the run's temperature
but ut 0 v=8.617333e-5*(temper+273.15)
rut ut 0 1meg

.ic v(pb_w)={vdd} v(pc_w)={vdd} v(la_w)=0 v(pb_r)=0 v(pc_r)=0 v(la_r)=0 v(pb_s)={vdd-0.25} v(pc_s)={vdd-0.5} v(la_s)=0.2

.control
set num_threads=1
save vdda_r alive_w alive_r rising_w vsw_w vdda_w#branch xref_w.rtop vsw_r xref_r.rtop ut vsw_d vdda_w vdda_h v.xprobe_w.vfeed#branch v.xprobe_r.vfeed#branch v.xprobe_s.vfeed#branch vleak#branch
tran 100n 1.6m

* unit current, 100 us after pd falls and after the ramp, against the settled copy's flat record end
* the final value is taken from the settled copy, so a core that never leaves its zero-current state still prints a share, near zero.
let iw = v.xprobe_w.vfeed#branch
let ir = v.xprobe_r.vfeed#branch
let isettled = v.xprobe_s.vfeed#branch
meas tran iw_wake find iw at=110u
meas tran iw_end find iw at=1.6m
meas tran ir_ramp find ir at=1.1m
meas tran is_late find isettled at=1.5m
meas tran is_end find isettled at=1.6m
let flat_s = abs(is_late/is_end - 1)
if is_end > 1e-11
  if flat_s < 0.002
    let wake_pct = 100*iw_wake/is_end
    echo "wake_pct = $&wake_pct"
    let ramp_pct = 100*ir_ramp/is_end
    echo "ramp_pct = $&ramp_pct"
    let unit_pa = is_end*1e12
    echo "unit_pa = $&unit_pa"
  end
end

* supply current of ref and startup after ready, the probe's unit taken off, and the bias of rising before it
meas tran isupply find vdda_w#branch at=1.6m
meas tran isupply_early find vdda_w#branch at=395u
meas tran iw_early find iw at=395u
if iw_end > 1e-11
  let iq_na = (-isupply - iw_end)*1e9
  echo "iq_na = $&iq_na"
  let iq_early_na = (-isupply_early - iw_early)*1e9
  echo "iq_early_na = $&iq_early_na"
end

* rising on the wake, set only while the kick's overshoot relaxes, must be low long before the clamp ends
let rising_w_frac = v(rising_w)/v(vdda_w) - 0.5
meas tran rising_w_top max rising_w_frac from=12u to=395u
if rising_w_top > 0
  meas tran t_rising_w when rising_w_frac=0 fall=last from=12u to=395u
  let rising_wake_us = (t_rising_w - 10u)*1e6
else
  let rising_wake_us = 0
end
echo "rising_wake_us = $&rising_wake_us"

* v_r over u_t, the law of the pair
let vr = v(vsw_w) - v(xref_w.rtop)
meas tran vr_end find vr at=1.6m
meas tran ut_end find v(ut) at=1.6m
if ut_end > 0.02
  if vr_end > 0
    let vr_ut = vr_end/ut_end
    echo "vr_ut = $&vr_ut"
    let vr_law_pct = 100*abs(vr_ut/ln(2) - 1)
    echo "vr_law_pct = $&vr_law_pct"
  end
end

* alive, with the unit current as a share of its final value at alive and where the clamp ends
* the clamp ends at the 102nd clock edge after alive, so 101 us after it is the earliest end.
* on the ramp the first rise is taken once vdda is above 0.3 v, because the gate follows the rail below its thresholds.
let vr_r = v(vsw_r) - v(xref_r.rtop)
meas tran vr_r_end find vr_r at=1.6m
* each crossing is measured only if alive does rise, because a failed measure would void the run and with it wake_pct.
let alive_w_frac = v(alive_w)/v(vdda_w) - 0.5
let alive_w_top = vecmax(alive_w_frac)
if alive_w_top > 0
  meas tran t_alive_w when alive_w_frac=0 rise=1 from=10u
  if t_alive_w > 10u
    let alive_us = (t_alive_w - 10u)*1e6
    echo "alive_us = $&alive_us"
    meas tran iw_alive find iw at=t_alive_w
    let t_clamp_w = t_alive_w + 101u
    meas tran iw_clamp find iw at=t_clamp_w
    if is_end > 1e-11
      let alive_share_pct = 100*iw_alive/is_end
      echo "alive_share_pct = $&alive_share_pct"
      let clamp_share_pct = 100*iw_clamp/is_end
      echo "clamp_share_pct = $&clamp_share_pct"
    end
  end
end
let alive_r_frac = v(alive_r) - 0.5*v(vdda_r) - (v(vdda_r) lt 0.3)
let alive_r_top = vecmax(alive_r_frac)
if alive_r_top > 0
  meas tran t_alive_r when alive_r_frac=0 rise=1
  if t_alive_r > 0
    meas tran supply_alive find v(vdda_r) at=t_alive_r
    let alive_ramp_v = supply_alive
    echo "alive_ramp_v = $&alive_ramp_v"
    meas tran vr_alive_r find vr_r at=t_alive_r
    let alive_ramp_pct = 100*vr_alive_r/vr_r_end
    echo "alive_ramp_pct = $&alive_ramp_pct"
  end
end

* header
meas tran sw_d find v(vsw_d) at=1.6m
meas tran sw_a find v(vdda_h) at=1.6m
let header_mv = (sw_a - sw_d)*1000
echo "header_mv = $&header_mv"
meas tran leak_l find vleak#branch at=1.6m
let header_leak_na = leak_l*1e9
echo "header_leak_na = $&header_leak_na"
.endc
.end
