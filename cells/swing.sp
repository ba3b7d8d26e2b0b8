.subckt swing VDD VSS PB PC VTOP VBOT

* unit sources, four units
xmut1 at1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmct1 nt PC at1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmut2 at2 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmct2 nt PC at2 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmut3 at3 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmct3 nt PC at3 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmut4 at4 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmct4 nt PC at4 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u

* nmos sink bias, two strings of two units
* every sink and the bias diode are strings of two 0.6/32 units. Strings among single units moved the swing,
* because a string carries less than one unit of the same w/l at the sinks' v_ds.
xmnd1a nt nt nd1 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u $ 130 na/sq at 2.5 na, twenty times the fast_hot floor
xmnd1b nd1 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmnd2a nt nt nd2 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmnd2b nd2 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u

* top sink, 20 na
* the replica resets its capacitor straight onto vtop, so this branch runs at sixteen units to recharge 1 pF within the start pulse
xmst1a VTOP nt st1 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst1b st1 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst2a VTOP nt st2 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst2b st2 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst3a VTOP nt st3 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst3b st3 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst4a VTOP nt st4 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst4b st4 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst5a VTOP nt st5 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst5b st5 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst6a VTOP nt st6 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst6b st6 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst7a VTOP nt st7 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst7b st7 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst8a VTOP nt st8 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst8b st8 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst9a VTOP nt st9 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst9b st9 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst10a VTOP nt st10 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst10b st10 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst11a VTOP nt st11 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst11b st11 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst12a VTOP nt st12 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst12b st12 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst13a VTOP nt st13 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst13b st13 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst14a VTOP nt st14 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst14b st14 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst15a VTOP nt st15 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst15b st15 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst16a VTOP nt st16 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmst16b st16 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u

* bottom sink, 5 na
xmsb1a VBOT nt sb1 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u $ 154 um2, the largest term of the swing's mismatch
xmsb1b sb1 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb2a VBOT nt sb2 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb2b sb2 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb3a VBOT nt sb3 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb3b sb3 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb4a VBOT nt sb4 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb4b sb4 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u

* top diode, w/l 8 at 20 na, four strings of four
* every swing device is made of 1u long segments, so top, bottom and the trigger's pair share one length.
* a string of three 24u segments needed 48 mV more gate drive than one 8u device at the same w/l, so the top
* keeps 8u segments.
xmdt1_1 t1_1 VTOP VDD VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 2.5 na/sq, above the 2 na/sq floor rule
xmdt1_2 t1_2 VTOP t1_1 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt1_3 t1_3 VTOP t1_2 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt1_4 VTOP VTOP t1_3 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt2_1 t2_1 VTOP VDD VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt2_2 t2_2 VTOP t2_1 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt2_3 t2_3 VTOP t2_2 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt2_4 VTOP VTOP t2_3 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt3_1 t3_1 VTOP VDD VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt3_2 t3_2 VTOP t3_1 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt3_3 t3_3 VTOP t3_2 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt3_4 VTOP VTOP t3_3 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt4_1 t4_1 VTOP VDD VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt4_2 t4_2 VTOP t4_1 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt4_3 t4_3 VTOP t4_2 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt4_4 VTOP VTOP t4_3 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* bottom diode, w/l 1/8 at 5 na, four strings of thirty-two
xmdb1_1 b1_1 VBOT VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 40 na/sq, sixteen times the top
xmdb1_2 b1_2 VBOT b1_1 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_3 b1_3 VBOT b1_2 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_4 b1_4 VBOT b1_3 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_5 b1_5 VBOT b1_4 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_6 b1_6 VBOT b1_5 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_7 b1_7 VBOT b1_6 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_8 b1_8 VBOT b1_7 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_9 b1_9 VBOT b1_8 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_10 b1_10 VBOT b1_9 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_11 b1_11 VBOT b1_10 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_12 b1_12 VBOT b1_11 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_13 b1_13 VBOT b1_12 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_14 b1_14 VBOT b1_13 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_15 b1_15 VBOT b1_14 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_16 b1_16 VBOT b1_15 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_17 b1_17 VBOT b1_16 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_18 b1_18 VBOT b1_17 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_19 b1_19 VBOT b1_18 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_20 b1_20 VBOT b1_19 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_21 b1_21 VBOT b1_20 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_22 b1_22 VBOT b1_21 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_23 b1_23 VBOT b1_22 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_24 b1_24 VBOT b1_23 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_25 b1_25 VBOT b1_24 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_26 b1_26 VBOT b1_25 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_27 b1_27 VBOT b1_26 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_28 b1_28 VBOT b1_27 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_29 b1_29 VBOT b1_28 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_30 b1_30 VBOT b1_29 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_31 b1_31 VBOT b1_30 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1_32 VBOT VBOT b1_31 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_1 b2_1 VBOT VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_2 b2_2 VBOT b2_1 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_3 b2_3 VBOT b2_2 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_4 b2_4 VBOT b2_3 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_5 b2_5 VBOT b2_4 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_6 b2_6 VBOT b2_5 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_7 b2_7 VBOT b2_6 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_8 b2_8 VBOT b2_7 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_9 b2_9 VBOT b2_8 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_10 b2_10 VBOT b2_9 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_11 b2_11 VBOT b2_10 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_12 b2_12 VBOT b2_11 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_13 b2_13 VBOT b2_12 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_14 b2_14 VBOT b2_13 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_15 b2_15 VBOT b2_14 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_16 b2_16 VBOT b2_15 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_17 b2_17 VBOT b2_16 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_18 b2_18 VBOT b2_17 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_19 b2_19 VBOT b2_18 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_20 b2_20 VBOT b2_19 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_21 b2_21 VBOT b2_20 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_22 b2_22 VBOT b2_21 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_23 b2_23 VBOT b2_22 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_24 b2_24 VBOT b2_23 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_25 b2_25 VBOT b2_24 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_26 b2_26 VBOT b2_25 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_27 b2_27 VBOT b2_26 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_28 b2_28 VBOT b2_27 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_29 b2_29 VBOT b2_28 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_30 b2_30 VBOT b2_29 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_31 b2_31 VBOT b2_30 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2_32 VBOT VBOT b2_31 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_1 b3_1 VBOT VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_2 b3_2 VBOT b3_1 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_3 b3_3 VBOT b3_2 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_4 b3_4 VBOT b3_3 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_5 b3_5 VBOT b3_4 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_6 b3_6 VBOT b3_5 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_7 b3_7 VBOT b3_6 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_8 b3_8 VBOT b3_7 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_9 b3_9 VBOT b3_8 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_10 b3_10 VBOT b3_9 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_11 b3_11 VBOT b3_10 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_12 b3_12 VBOT b3_11 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_13 b3_13 VBOT b3_12 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_14 b3_14 VBOT b3_13 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_15 b3_15 VBOT b3_14 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_16 b3_16 VBOT b3_15 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_17 b3_17 VBOT b3_16 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_18 b3_18 VBOT b3_17 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_19 b3_19 VBOT b3_18 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_20 b3_20 VBOT b3_19 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_21 b3_21 VBOT b3_20 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_22 b3_22 VBOT b3_21 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_23 b3_23 VBOT b3_22 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_24 b3_24 VBOT b3_23 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_25 b3_25 VBOT b3_24 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_26 b3_26 VBOT b3_25 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_27 b3_27 VBOT b3_26 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_28 b3_28 VBOT b3_27 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_29 b3_29 VBOT b3_28 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_30 b3_30 VBOT b3_29 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_31 b3_31 VBOT b3_30 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3_32 VBOT VBOT b3_31 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_1 b4_1 VBOT VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_2 b4_2 VBOT b4_1 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_3 b4_3 VBOT b4_2 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_4 b4_4 VBOT b4_3 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_5 b4_5 VBOT b4_4 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_6 b4_6 VBOT b4_5 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_7 b4_7 VBOT b4_6 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_8 b4_8 VBOT b4_7 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_9 b4_9 VBOT b4_8 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_10 b4_10 VBOT b4_9 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_11 b4_11 VBOT b4_10 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_12 b4_12 VBOT b4_11 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_13 b4_13 VBOT b4_12 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_14 b4_14 VBOT b4_13 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_15 b4_15 VBOT b4_14 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_16 b4_16 VBOT b4_15 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_17 b4_17 VBOT b4_16 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_18 b4_18 VBOT b4_17 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_19 b4_19 VBOT b4_18 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_20 b4_20 VBOT b4_19 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_21 b4_21 VBOT b4_20 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_22 b4_22 VBOT b4_21 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_23 b4_23 VBOT b4_22 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_24 b4_24 VBOT b4_23 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_25 b4_25 VBOT b4_24 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_26 b4_26 VBOT b4_25 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_27 b4_27 VBOT b4_26 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_28 b4_28 VBOT b4_27 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_29 b4_29 VBOT b4_28 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_30 b4_30 VBOT b4_29 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_31 b4_31 VBOT b4_30 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4_32 VBOT VBOT b4_31 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

cwire_vtop VTOP VSS 50f
cwire_vbot VBOT VSS 50f

.ends swing
