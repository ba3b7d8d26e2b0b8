* supplies, power-down and sequencer stand-ins
vdda vdda 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
rpd pd_src pd 1k
* pd and pdb carry the wire of the macro, where they run past every receiver
cwire_pd pd 0 500f
vpdb pdb_src 0 pwl(0 0 5u 0 5.005u {vdd})
rpdb pdb_src pdb 1k
cwire_pdb pdb 0 500f
vclamp clamp_src 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
rclamp clamp_src clamp 1k
cwire_clamp clamp 0 100f
vclampb clampb_src 0 pwl(0 0 100u 0 100.005u {vdd})
rclampb clampb_src clampb 1k
cwire_clampb clampb 0 100f
vboost boost_src 0 pwl(0 {vdd} 160u {vdd} 160.005u 0)
rboost boost_src boost 1k
cwire_boost boost 0 100f
vboostb boostb_src 0 pwl(0 0 160u 0 160.005u {vdd})
rboostb boostb_src boostb 1k
cwire_boostb boostb 0 100f

* two 10 us start pulses
vstartb startb_src 0 pwl(0 {vdd} 250u {vdd} 250.005u 0 260u 0 260.005u {vdd} 400u {vdd} 400.005u 0 410u 0 410.005u {vdd})
rstartb startb_src startb 1k
cwire_startb startb 0 100f

.include $ROOT/benches/include/replica_chain.sp
