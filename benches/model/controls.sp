* supplies from 0 in 10 us, PD at 30 us, CLAMP released at 139 us and BOOST at 199 us, as in the replica benches
vdda vdda 0 pwl(0 0 10u {vdd})
vpd pd_src 0 pwl(0 0 10u {vdd} 30u {vdd} 30.005u 0)
rpd pd_src pd 1k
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
