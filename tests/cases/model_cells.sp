* small cells for the model's netlist tests, shaped as the macro's own
.subckt rdly VDD VSS TAP VTOP STARTB CLAMPB STOP STOPB VC
xmc11 TAP TAP c12 VSS sg13_lv_nmos w=0.15u l=20u
xmc12 c12 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u
xmc21 TAP TAP c22 VSS sg13_lv_nmos w=0.15u l=20u
xmc22 c22 TAP VSS VSS sg13_lv_nmos w=0.15u l=20u
xms11 sink TAP VSS VSS sg13_lv_nmos w=0.15u l=20u
xmrun sink STOP VC VDD sg13_lv_pmos w=0.15u l=0.5u
xcd VC VDD cap_cmim w=26u l=26u
.ends rdly

.subckt rx VDD VSS LINE PB PC CLAMP CLAMPB BOOST BOOSTB PD TAP
xd0 sd0 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u
xcd0 LINE PC sd0 VDD sg13_lv_pmos w=2u l=1u
xd1 sd1 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u
xcd1 LINE PC sd1 VDD sg13_lv_pmos w=2u l=1u
xo so LINE VDD VDD sg13_lv_pmos w=0.3u l=10u
xco x PC so VDD sg13_lv_pmos w=2u l=1u
xtap TAP CLAMP x VDD sg13_lv_pmos w=1u l=0.5u
xbu xb LINE VDD VDD sg13_lv_pmos w=0.3u l=5u
xbs copy BOOSTB xb VDD sg13_lv_pmos w=0.3u l=0.5u
xbc bn CLAMPB copy VSS sg13_lv_nmos w=0.15u l=0.13u
xbn TAP BOOST bn VSS sg13_lv_nmos w=0.15u l=0.13u
.ends rx

.subckt cist VDD VSS VC VBOT PB PC HYS OUT OUTB
xmr1 mr1 VBOT VDD VDD sg13_lv_pmos w=1u l=1u
xmr2 nd VBOT mr1 VDD sg13_lv_pmos w=1u l=1u
xmnd nd nd VSS VSS sg13_lv_nmos w=0.3u l=8u m=2
xms1 ms1 VC VDD VDD sg13_lv_pmos w=1u l=1u
xms2 sense VC ms1 VDD sg13_lv_pmos w=1u l=1u
xms3 sense VC ms1 VDD sg13_lv_pmos w=1u l=1u
xmk sense nd VSS VSS sg13_lv_nmos w=0.3u l=8u
xmpr pg nd tail VDD sg13_lv_pmos w=0.5u l=2u
.ends cist
