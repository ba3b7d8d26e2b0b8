* zero-state start on the timing of the wake bench: supplies from 0 in 10 us, PD at 30 us, CLAMP released
* at 139 us and BOOST at 199 us, as the sequencer does after ALIVE, READY at 313 us and the first START from
* 330 to 340 us

* supplies, power-down and sequencer stand-ins
vdda vdda 0 pwl(0 0 10u {vdd})
vpd pd_src 0 pwl(0 0 10u {vdd} 30u {vdd} 30.005u 0)
rpd pd_src pd 1k
* pd and pdb carry the wire of the macro, where they run past every receiver
cwire_pd pd 0 500f
vpdb pdb_src 0 pwl(0 0 30u 0 30.005u {vdd})
rpdb pdb_src pdb 1k
cwire_pdb pdb 0 500f
vclamp clamp_src 0 pwl(0 0 10u {vdd} 139u {vdd} 139.005u 0)
rclamp clamp_src clamp 1k
cwire_clamp clamp 0 100f
vclampb clampb_src 0 pwl(0 0 139u 0 139.005u {vdd})
rclampb clampb_src clampb 1k
cwire_clampb clampb 0 100f
vboost boost_src 0 pwl(0 0 10u {vdd} 199u {vdd} 199.005u 0)
rboost boost_src boost 1k
cwire_boost boost 0 100f
vboostb boostb_src 0 pwl(0 0 199u 0 199.005u {vdd})
rboostb boostb_src boostb 1k
cwire_boostb boostb 0 100f

* two 10 us start pulses
vstartb startb_src 0 pwl(0 0 10u {vdd} 330u {vdd} 330.005u 0 340u 0 340.005u {vdd} 480u {vdd} 480.005u 0 490u 0 490.005u {vdd})
rstartb startb_src startb 1k
cwire_startb startb 0 100f

* READY at 313 us, 280 cycles after the reset at tt
* The rising cell switches its unit groups off as READY rises, and the reference is still recovering from
* that when the first delay runs. Without it this bench read 2% under the wake bench.
vready ready_src 0 pwl(0 0 313u 0 313.005u {vdd})
rready ready_src ready 1k
cwire_ready ready 0 20f
xrising vdd 0 vdda pd pb ready rising rising

.include $ROOT/benches/include/replica_chain.sp
