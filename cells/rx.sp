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

* output unit
xoa so LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xob so LINE VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xco x PC so VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* tap clamp
* while clamped the unit keeps running into the dump, so release does not wait for the line node
xtap TAP CLAMP x VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ passes 16 na during boost
xdump VSS CLAMPB x VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ narrow, its gate sits at vdd while the tap runs and tunnels into x

* boost units, one finger each
* Each group of 15, boost units and copies, is one kit device with m=15. Its threshold is drawn as for
* 15 times the area but its width error once for the group, so mismatch runs overstate the boost residue.
* The boost units have no cascode, because cascodes on the shared PC kicked it by 60 mV as BOOST fell in all
* 36 receivers at once, which the reference took 200 us to recover.
xbu xb LINE VDD VDD sg13_lv_pmos w=0.3u l=10u m=15 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ 3 um2, w/l of a unit
xbs copy BOOSTB xb VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ narrow for the same reason as xdump

* pixel copies beside the column diode
xbp copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u m=15 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 15 pixel devices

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
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ narrow and long, about 0.2 na off leak when fast and hot
xpdp pdb PD VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small load on pd
xclamp LINE pdb VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ off leak stays below 30 pa

cwire_line LINE VSS 100f
cwire_x x VSS 5f
cwire_copy copy VSS 2f
.ends rx
