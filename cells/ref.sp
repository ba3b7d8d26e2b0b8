.subckt ref VDD VSS PD PDB PB PC LA LB

* pmos pair at density ratio 2
* each half is built from distribution units, with its wells on vdd, so v_r = u_t ln 2 carries no slope factor.
* the r leg is four copies of the diode leg, so its cascodes also run at half density and sit v_r lower,
* which gives both halves the same v_sd.
xm1 pb pb vdd vdd sg13_lv_pmos w=1.25u l=4u m=52 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 52 units at 625 pa, 32.5 na leg
xc1 pc pc pb vdd sg13_lv_pmos w=1.25u l=1u m=52 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascodes of xm1
xm2a d2 pb rtop vdd sg13_lv_pmos w=1.25u l=4u m=52 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ copy of xm1
xm2b d2 pb rtop vdd sg13_lv_pmos w=1.25u l=4u m=52 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ copy of xm1
xm2c d2 pb rtop vdd sg13_lv_pmos w=1.25u l=4u m=52 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ copy of xm1
xm2d d2 pb rtop vdd sg13_lv_pmos w=1.25u l=4u m=52 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ copy of xm1
xc2a nc pc d2 vdd sg13_lv_pmos w=1.25u l=1u m=52 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ copy of xc1
xc2b nc pc d2 vdd sg13_lv_pmos w=1.25u l=1u m=52 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ copy of xc1
xc2c nc pc d2 vdd sg13_lv_pmos w=1.25u l=1u m=52 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ copy of xc1
xc2d nc pc d2 vdd sg13_lv_pmos w=1.25u l=1u m=52 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ copy of xc1

* r_ref, 90% rsil
* the share leaves r_ref at +2560 ppm/k, so the unit current falls when hot. that offsets the drain leakage
* of the replica's pixel sink, which shortens the fast_hot delay, and narrows the process spread of r_ref.
xrhigh vdd rmid vss rhigh w=1u l=18.6u $ 20 squares, 10% of r_ref
xrsil rmid rtop vss rsil w=0.5u l=18360u $ 35300 squares, 90% of r_ref, 275 kohm in all for 625 pa a unit

* nmos mirror, 2:1 from the r leg into the diode leg
* stacked diodes give the output the vds of the diode, so the ratio holds where the mirror nears its leakage floor.
* the mirror is built from the same narrow devices as the level detector in startup, whose sink then tracks it at every corner.
xn1a la la vss vss sg13_lv_nmos w=0.5u l=40u m=4 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 650 na/sq keeps vds near 6 u_t when fast and hot, 80 um2
xn1b la la vss vss sg13_lv_nmos w=0.5u l=40u m=4 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ copy of xn1a
xn2 na lb vss vss sg13_lv_nmos w=0.5u l=40u m=4 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ copy of xn1a
xk1a nc nc la vss sg13_lv_nmos w=0.5u l=40u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ weak, lifts nc toward pc against cascode gate leakage when fast and hot
xk1b nc nc la vss sg13_lv_nmos w=0.5u l=40u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ copy of xk1a
xk2 pc nc na vss sg13_lv_nmos w=0.5u l=40u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ copy of xk1a

* power-down clamps
* the two nmos clamps on la leak about 1 na each when fast and hot, out of the r leg's diode. that offsets the
* gate leakage of the r leg's cascodes from pc into nc, which flows the other way, so na is left unclamped.
xpdb pb pdb vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long, leaks a few pa
xpdc pc pdb vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same
xpdla la pd vss vss sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ narrow and long
xpdlb la pd vss vss sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ copy of xpdla
.ends ref
