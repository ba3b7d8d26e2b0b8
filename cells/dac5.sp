.subckt dac5 VDD VSS PB PC B0 B1 B2 B3 B4 BB0 BB1 BB2 BB3 BB4 PD OUT

* bit 0, 1 unit
xu0_0 s0_0 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ 5 um2 unit at 2 na/sq, weak inversion at every corner
xc0_0 d0 PC s0_0 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode, same device as in ref
xon0 OUT BB0 d0 VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ pmos with its gate at vss while on, so it does not tunnel into out
xoff0 VSS B0 d0 VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ vsg under 0.4 v at 16 units when slow and cold, inside the cascode headroom

* bit 1, 2 units
xu1_0 s1_0 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc1_0 d1 PC s1_0 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu1_1 s1_1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc1_1 d1 PC s1_1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xon1 OUT BB1 d1 VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as xon0
xoff1 VSS B1 d1 VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as xoff0

* bit 2, 4 units
xu2_0 s2_0 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc2_0 d2 PC s2_0 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu2_1 s2_1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc2_1 d2 PC s2_1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu2_2 s2_2 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc2_2 d2 PC s2_2 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu2_3 s2_3 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc2_3 d2 PC s2_3 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xon2 OUT BB2 d2 VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as xon0
xoff2 VSS B2 d2 VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as xoff0

* bit 3, 8 units
xu3_0 s3_0 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc3_0 d3 PC s3_0 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu3_1 s3_1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc3_1 d3 PC s3_1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu3_2 s3_2 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc3_2 d3 PC s3_2 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu3_3 s3_3 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc3_3 d3 PC s3_3 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu3_4 s3_4 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc3_4 d3 PC s3_4 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu3_5 s3_5 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc3_5 d3 PC s3_5 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu3_6 s3_6 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc3_6 d3 PC s3_6 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu3_7 s3_7 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc3_7 d3 PC s3_7 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xon3 OUT BB3 d3 VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as xon0
xoff3 VSS B3 d3 VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as xoff0

* bit 4, 16 units
xu4_0 s4_0 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_0 d4 PC s4_0 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_1 s4_1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_1 d4 PC s4_1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_2 s4_2 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_2 d4 PC s4_2 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_3 s4_3 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_3 d4 PC s4_3 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_4 s4_4 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_4 d4 PC s4_4 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_5 s4_5 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_5 d4 PC s4_5 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_6 s4_6 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_6 d4 PC s4_6 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_7 s4_7 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_7 d4 PC s4_7 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_8 s4_8 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_8 d4 PC s4_8 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_9 s4_9 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_9 d4 PC s4_9 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_10 s4_10 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_10 d4 PC s4_10 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_11 s4_11 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_11 d4 PC s4_11 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_12 s4_12 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_12 d4 PC s4_12 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_13 s4_13 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_13 d4 PC s4_13 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_14 s4_14 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_14 d4 PC s4_14 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xu4_15 s4_15 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xc4_15 d4 PC s4_15 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xon4 OUT BB4 d4 VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as xon0
xoff4 VSS B4 d4 VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ as xoff0

* power-down clamp of pb
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ narrow and long, about 0.2 na off leak when fast and hot
xpdp pdb PD VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small load on pd
xclamp PB pdb VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ off leak into the ref diode stays below 30 pa

cwire_out OUT VSS 20f
.ends dac5
