.subckt rx VDD VSS LINE PB PC CLAMP CLAMPB BOOST BOOSTB PD TAP

* diode, five units
xd0 sd0 LINE VDD VDD sg13_lv_pmos w=0.6u l=20u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ 12 um2 unit, w/l 0.03 keeps 2 na/sq at code 1 when fast and hot
xcd0 LINE PC sd0 VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 2 sq cascode on pc
xd1 sd1 LINE VDD VDD sg13_lv_pmos w=0.6u l=20u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ unit
xcd1 LINE PC sd1 VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode
xd2 sd2 LINE VDD VDD sg13_lv_pmos w=0.6u l=20u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ unit
xcd2 LINE PC sd2 VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode
xd3 sd3 LINE VDD VDD sg13_lv_pmos w=0.6u l=20u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ unit
xcd3 LINE PC sd3 VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode
xd4 sd4 LINE VDD VDD sg13_lv_pmos w=0.6u l=20u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ unit
xcd4 LINE PC sd4 VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode

* output unit
xo so LINE VDD VDD sg13_lv_pmos w=0.6u l=20u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ copy of xd0
xco x PC so VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ copy of xcd0

* tap clamp
* while clamped the unit keeps running into the dump, so release does not wait for the line node
xtap TAP CLAMP x VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ passes 16 na during boost
xdump VSS CLAMPB x VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ narrow, its gate sits at vdd while the tap runs and tunnels into x

* boost units, a quarter of the unit area at its w/l
* The boost current needs no ratio accuracy and the copies act only through their sum, so each group is
* one kit device with m=15, whose mismatch is drawn as for one device of 15 times the area. The boost
* units have no cascode, because cascodes on the shared PC kicked it by 60 mV as BOOST fell in all 36
* receivers at once, which the reference took 200 us to recover.
xbu xb LINE VDD VDD sg13_lv_pmos w=0.3u l=10u m=15 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ 3 um2 each, w/l 0.03 as xo
xbs x BOOSTB xb VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ narrow for the same reason as xdump

* pixel copies beside the column diode
xbp copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u m=15 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 15 pixel devices

* copy switch
* The off leak of the stack is about i0 * w/l, while its gate tunnels into the column during
* BOOST and its channel charge lands there as BOOST falls. The stack of 1/100 sq trades these,
* see doc/notes/chain-gate-current.rst. The short device sits on the tap side.
xbn0 TAP BOOST bn VSS sg13_lv_nmos w=0.15u l=5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 0.75 um2, small channel charge and gate current onto the tap
xbn1 bn BOOST copy VSS sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 1/100 sq and 2.25 um2 of gate for the stack

* power-down clamp of the line
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ narrow and long, about 0.2 na off leak when fast and hot
xpdp pdb PD VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small load on pd
xclamp LINE pdb VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ off leak stays below 30 pa

cwire_line LINE VSS 100f
cwire_x x VSS 5f
.ends rx
