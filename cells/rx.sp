.subckt rx VDD VSS LINE PB PC CLAMP CLAMPB BOOST BOOSTB PD TAP

* diode, five units of two fingers
* Every unit, boost units included, is drawn from 0.3 um fingers. At the same w/l a 0.3 um device
* carries 16 to 27% more than a 0.6 um one at fast_hot and 3 to 16% less at slow_cold, so a boost
* of narrower units than the output missed the column by that much.
xd0a sd0 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ unit is two fingers, 12 um2, 2 na/sq at code 1 when fast and hot
xd0b sd0 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcd0 LINE PC sd0 VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 2 sq cascode on pc
xd1a sd1 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd1b sd1 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcd1 LINE PC sd1 VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xd2a sd2 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd2b sd2 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcd2 LINE PC sd2 VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xd3a sd3 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd3b sd3 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcd3 LINE PC sd3 VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xd4a sd4 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd4b sd4 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcd4 LINE PC sd4 VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* output unit, four strings of two fingers
* the unit keeps the w/l of a diode unit at four times its area, because its mismatch against the boost
* units set most of the column's landing.
xoa so1 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ 48 um2
xob so LINE so1 VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xoc so2 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xod so LINE so2 VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xoe so3 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xof so LINE so3 VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xog so4 LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xoh so LINE so4 VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xco x PC so VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* tap clamp
* while clamped the unit keeps running into the dump, so release does not wait for the line node
xtap TAP CLAMP x VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ passes 16 na during boost
xdump VSS CLAMPB x VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ narrow, its gate sits at vdd while the tap runs and tunnels into x

* boost units, one finger each
* The boost units have no cascode, because cascodes on the shared PC kicked it by 60 mV as BOOST fell in all
* 36 receivers at once, which the reference took 200 us to recover. The boost units and the copies are
* separate instances, because their mismatch against the output unit and the column diode sets the
* column's landing. At 9.8 um the units carry 2% more than 15 output units, which offsets the release step.
xbu0 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ 2.9 um2
xbu1 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu2 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu3 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu4 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu5 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu6 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu7 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu8 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu9 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu10 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu11 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu12 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu13 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbu14 xb LINE VDD VDD sg13_lv_pmos w=0.3u l=9.8u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xbs copy BOOSTB xb VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ narrow for the same reason as xdump

* pixel copies beside the column diode
xbp0 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ pixel device
xbp1 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp2 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp3 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp4 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp5 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp6 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp7 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp8 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp9 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp10 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp11 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp12 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp13 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbp14 copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* copy switch
* The boost units and the copies meet on their own node, so the switch carries only their difference and
* opening it takes both off the tap at once. At fast_hot a minimum-length device draws 9 pA of gate current
* against 10.9 nA for 0.15/10, and it holds almost no channel charge. The clamp-gated device keeps the boost
* off the tap while it is clamped and sits on the copy side, so its gate current never reaches the tap.
xbn0 TAP BOOST bn0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ stack of three against the off leak
xbn1 bn0 BOOST bn1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbn2 bn1 BOOST bn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xbc bn CLAMPB copy VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* power-down clamp of the line
* The pull-down has minimum length, because its higher threshold cuts both the gate current that PD
* drives and the off leak, at fast_hot 9 pA and 0.29 nA against 10.9 nA and 1.1 nA for 0.15/10.
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xpdp pdb PD VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small load on pd
xclamp LINE pdb VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ off leak stays below 30 pa

.ends rx
