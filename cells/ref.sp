.subckt ref VDD VSS PD PDB PB PC LA LB

* pmos mirror, 112 units a leg
* the diode leg stacks mirror and cascode diodes, so every unit mirror sits at vsd = vsg as in xmp1
xmp1 pb pb vdd vdd sg13_lv_pmos w=1.25u l=4u m=112 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 112 units, 70 na leg
xmc1 pc pc pb vdd sg13_lv_pmos w=1.25u l=1u m=112 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xmp2 a2 pb vdd vdd sg13_lv_pmos w=1.25u l=4u m=112 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 112 units, 70 na leg
xmc2 nk pc a2 vdd sg13_lv_pmos w=1.25u l=1u m=112 as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode

* nmos pair at density ratio 2
xmn1 la la vss vss sg13_lv_nmos w=10u l=25u as=3p ad=3p ps=20.6u pd=20.6u $ 250 um2 for 0.3 mv, w/l 0.4 keeps vds above 0.1 v when fast and hot
xmn2a x2 lb rtop vss sg13_lv_nmos w=10u l=25u as=3p ad=3p ps=20.6u pd=20.6u $ copy of xmn1
xmn2b x2 lb rtop vss sg13_lv_nmos w=10u l=25u as=3p ad=3p ps=20.6u pd=20.6u $ copy of xmn1

* nmos cascodes at the same ratio
* the pair runs at vds below 0.1 v, where its drain current still moves by 2 %/10 mv.
* the stacked diode and the double cascode hold x2 at la + v_r, so both halves see the same vds.
xmk1 nk nk la vss sg13_lv_nmos w=5.7u l=10u as=1.71p ad=1.71p ps=12u pd=12u $ 1.14 times xmk2 so x2 - la meets v_r despite the dibl of xmk2
xmk2a pc nk x2 vss sg13_lv_nmos w=5u l=10u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 5 um, see xmk1
xmk2b pc nk x2 vss sg13_lv_nmos w=5u l=10u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 5 um, see xmk1

* r_ref, rsil share cancels the rhigh tc
xrhigh rtop rmid vss rhigh w=1u l=120u $ 120 squares, 55% of r_ref
xrsil rmid vss vss rsil w=0.5u l=9650u $ 19300 squares, 45% of r_ref

* power-down clamps
* an off nmos of this kit leaks 25 na a square at 70 c on the fast corner, so the nmos clamps are 1/27 of a square
xmpdb pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ long for low leakage
xmpdc pc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ same
xmndg la pd vss vss sg13_lv_nmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ narrow and long, the nmos leaks 2 na/um at vgs 0 when fast and hot
xmndk nk pd vss vss sg13_lv_nmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ narrow and long, the nmos leaks 2 na/um at vgs 0 when fast and hot
.ends ref
