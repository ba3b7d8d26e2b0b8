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
xtap TAP CLAMP x VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ carries the unit alone
xdump VSS CLAMPB x VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ narrow, its gate sits at vdd while the tap runs and tunnels into x

* boost units, a quarter of the unit area at its w/l
* The boost current needs no ratio accuracy and the copies act only through their sum, so the units
* are one kit device with m=15, whose mismatch is drawn as for one device of 15 times the area.
* They feed the copies rather than the tap, so the copy switch carries only the difference.
xbu bu LINE VDD VDD sg13_lv_pmos w=0.3u l=10u m=15 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ 3 um2 each, w/l 0.03 as xo
xbs bs BOOSTB bu VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ narrow for the same reason as xdump
xbk bk CLAMP bs VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ no boost while the tap is clamped

* boost cascode
* It sits below the switches, so it only runs down into cut-off as BOOSTB rises and its drain on the
* copies does not move. Cascodes above the switches kicked the shared PC in every receiver at once.
xbc copy PC bk VDD sg13_lv_pmos w=3u l=0.2u as=0.9p ad=0.9p ps=6.6u pd=6.6u $ 15 sq at 15 na, the units see about the vds of xo

* pixel copies beside the column diode
xbp copy TAP VSS VSS sg13_lv_nmos w=0.15u l=20u m=15 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 15 pixel devices

* copy switch
* The off leak of the stack is about i0 * w/l, see doc/notes/chain-gate-current.rst, so it keeps
* 1/100 sq. The short device on the tap side takes BOOST, which falls before BOOSTB rises, so the
* tap is cut off before the boost units stop. The long device opens afterwards, on a ramp.
xbn0 TAP BOOST bn VSS sg13_lv_nmos w=0.15u l=0.3u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 0.045 um2, little gate current and channel charge onto the tap
xbn1 bn gcopy copy VSS sg13_lv_nmos w=0.15u l=14.7u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 1/100 sq for the stack

* gate of the long device
* It is charged to VDD while the tap is clamped, then held by a keeper of a quarter unit, so it sags
* to where its own gate current equals the keeper. The difference current it carries falls to zero
* as the column settles, so the lower gate costs no accuracy.
xgcu gcopy CLAMPB VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ charges 2.2 um2 of gate within the clamp
xgk gk LINE VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ keeper, a quarter unit off the line
xgks gcopy BOOSTB gk VDD sg13_lv_pmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ keeper switch

* slow release of the long device
* Its pull-down ends on a node that follows BOOST during the boost, so it leaks nothing then, and
* sits firmly at VSS afterwards. Its gate is ramped by one unit off the line after BOOST falls, so
* the long gate falls over about 0.15 us rather than a few ns.
xgd gcopy ramp sink VSS sg13_lv_nmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ small gate, so the ramp is quick
xsinkp sink BOOSTB BOOST VDD sg13_lv_pmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ sink follows BOOST while BOOSTB is low
xsinkn sink BOOSTB VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ and holds VSS afterwards, BOOST is low before it turns on
xrampp ramp LINE VDD VDD sg13_lv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ one unit charges the ramp
xrampn ramp BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ holds the ramp low during the boost, minimum length leaks least when fast and hot

* power-down clamp of the line
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ narrow and long, about 0.2 na off leak when fast and hot
xpdp pdb PD VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small load on pd
xclamp LINE pdb VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ off leak stays below 30 pa

cwire_line LINE VSS 100f
cwire_x x VSS 5f
.ends rx
