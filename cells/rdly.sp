.subckt rdly VDD VSS TAP VTOP STARTB CLAMPB STOP STOPB VC

* column diode, 4 x 4 pixel devices
xmc11 TAP TAP c12 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ pixel device, series-parallel keeps its density
xmc12 c12 TAP c13 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc13 c13 TAP c14 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc14 c14 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc21 TAP TAP c22 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc22 c22 TAP c23 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc23 c23 TAP c24 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc24 c24 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc31 TAP TAP c32 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc32 c32 TAP c33 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc33 c33 TAP c34 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc34 c34 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc41 TAP TAP c42 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc42 c42 TAP c43 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc43 c43 TAP c44 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc44 c44 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* pixel sink, 4 x 4 pixel devices
xms11 sink TAP s12 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms12 s12 TAP s13 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms13 s13 TAP s14 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms14 s14 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms21 sink TAP s22 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms22 s22 TAP s23 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms23 s23 TAP s24 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms24 s24 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms31 sink TAP s32 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms32 s32 TAP s33 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms33 s33 TAP s34 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms34 s34 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms41 sink TAP s42 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms42 s42 TAP s43 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms43 s43 TAP s44 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms44 s44 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* sink steering
* the sink stays on vc through the reset, so no node at another level is shared onto c_d when start falls.
* its 1 na then loads vtop by a twentieth of the top branch, a fixed ratio that the centring of c_d absorbs.
* once stopped, the sink runs into vtop as well, so its node waits at the reset level and the trigger may
* release late in the start pulse without sharing any charge onto c_d.
xmrun sink STOP VC VDD sg13_lv_pmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ off with its gate at vdd, 0.25 v above both ends
xmdum sink STOPB VTOP VDD sg13_lv_pmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long, its off leak lands on the sink node

* reset onto vtop
* the rail kicks vc above vtop at power-up, and only the clamp phase is long enough for the 20 na top branch to pull it back
xmsw1 VC STARTB VTOP VDD sg13_lv_pmos w=0.3u l=0.15u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum length, its channel charge lands on c_d when start falls
xmsw2 VC CLAMPB VTOP VDD sg13_lv_pmos w=0.3u l=0.15u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* local decoupling of the rail that c_d is tied to
xdecap VDD VSS cap_cmim w=36u l=36u $ 2 pf, twice c_d

* delay capacitor
xcd VC VDD cap_cmim w=26.57u l=26.57u $ centred on the whole-macro wake bench at tt, trigger latency included

cwire_vc VC VSS 5f
cwire_tap TAP VSS 5f

.ends rdly
