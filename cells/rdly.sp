.subckt rdly VDD VSS TAP VTOP STARTB CLAMPB STOP STOPB VC

* column diode, 8 x 8 pixel devices
xmc11 TAP TAP c12 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ pixel device, series-parallel keeps its density
xmc12 c12 TAP c13 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc13 c13 TAP c14 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc14 c14 TAP c15 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc15 c15 TAP c16 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc16 c16 TAP c17 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc17 c17 TAP c18 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc18 c18 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc21 TAP TAP c22 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc22 c22 TAP c23 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc23 c23 TAP c24 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc24 c24 TAP c25 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc25 c25 TAP c26 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc26 c26 TAP c27 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc27 c27 TAP c28 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc28 c28 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc31 TAP TAP c32 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc32 c32 TAP c33 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc33 c33 TAP c34 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc34 c34 TAP c35 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc35 c35 TAP c36 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc36 c36 TAP c37 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc37 c37 TAP c38 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc38 c38 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc41 TAP TAP c42 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc42 c42 TAP c43 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc43 c43 TAP c44 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc44 c44 TAP c45 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc45 c45 TAP c46 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc46 c46 TAP c47 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc47 c47 TAP c48 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc48 c48 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc51 TAP TAP c52 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc52 c52 TAP c53 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc53 c53 TAP c54 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc54 c54 TAP c55 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc55 c55 TAP c56 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc56 c56 TAP c57 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc57 c57 TAP c58 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc58 c58 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc61 TAP TAP c62 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc62 c62 TAP c63 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc63 c63 TAP c64 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc64 c64 TAP c65 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc65 c65 TAP c66 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc66 c66 TAP c67 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc67 c67 TAP c68 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc68 c68 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc71 TAP TAP c72 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc72 c72 TAP c73 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc73 c73 TAP c74 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc74 c74 TAP c75 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc75 c75 TAP c76 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc76 c76 TAP c77 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc77 c77 TAP c78 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc78 c78 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc81 TAP TAP c82 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc82 c82 TAP c83 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc83 c83 TAP c84 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc84 c84 TAP c85 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc85 c85 TAP c86 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc86 c86 TAP c87 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc87 c87 TAP c88 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc88 c88 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* pixel sink, 8 x 8 pixel devices
xms11 sink TAP s12 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms12 s12 TAP s13 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms13 s13 TAP s14 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms14 s14 TAP s15 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms15 s15 TAP s16 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms16 s16 TAP s17 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms17 s17 TAP s18 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms18 s18 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms21 sink TAP s22 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms22 s22 TAP s23 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms23 s23 TAP s24 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms24 s24 TAP s25 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms25 s25 TAP s26 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms26 s26 TAP s27 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms27 s27 TAP s28 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms28 s28 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms31 sink TAP s32 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms32 s32 TAP s33 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms33 s33 TAP s34 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms34 s34 TAP s35 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms35 s35 TAP s36 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms36 s36 TAP s37 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms37 s37 TAP s38 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms38 s38 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms41 sink TAP s42 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms42 s42 TAP s43 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms43 s43 TAP s44 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms44 s44 TAP s45 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms45 s45 TAP s46 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms46 s46 TAP s47 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms47 s47 TAP s48 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms48 s48 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms51 sink TAP s52 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms52 s52 TAP s53 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms53 s53 TAP s54 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms54 s54 TAP s55 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms55 s55 TAP s56 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms56 s56 TAP s57 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms57 s57 TAP s58 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms58 s58 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms61 sink TAP s62 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms62 s62 TAP s63 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms63 s63 TAP s64 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms64 s64 TAP s65 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms65 s65 TAP s66 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms66 s66 TAP s67 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms67 s67 TAP s68 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms68 s68 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms71 sink TAP s72 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms72 s72 TAP s73 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms73 s73 TAP s74 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms74 s74 TAP s75 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms75 s75 TAP s76 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms76 s76 TAP s77 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms77 s77 TAP s78 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms78 s78 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms81 sink TAP s82 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms82 s82 TAP s83 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms83 s83 TAP s84 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms84 s84 TAP s85 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms85 s85 TAP s86 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms86 s86 TAP s87 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms87 s87 TAP s88 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xms88 s88 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u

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
xcd VC VDD cap_cmim w=26.40u l=26.40u $ centred on the whole-macro wake bench at tt, trigger latency included

cwire_vc VC VSS 5f
cwire_tap TAP VSS 5f

.ends rdly
