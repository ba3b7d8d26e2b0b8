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
xmsb1a VBOT nt sb1 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u $ 154 um2 for the swing's matching
xmsb1b sb1 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb2a VBOT nt sb2 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb2b sb2 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb3a VBOT nt sb3 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb3b sb3 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb4a VBOT nt sb4 VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u
xmsb4b sb4 nt VSS VSS sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.8u pd=2.8u

* top diode, w/l 8 at 20 na, two strings of two
* every swing device is made of 1u long segments, so top, bottom and the trigger's pair share one length.
* a string of three 24u segments needed 48 mV more gate drive than one 8u device at the same w/l, so the top
* keeps 8u segments.
xmdt1 t1 VTOP VDD VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 2.5 na/sq, above the 2 na/sq floor rule
xmdt2 VTOP VTOP t1 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt3 t3 VTOP VDD VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmdt4 VTOP VTOP t3 VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* bottom diode, w/l 1/8 at 5 na, two strings of sixteen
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
xmdb1_16 VBOT VBOT b1_15 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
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
xmdb2_16 VBOT VBOT b2_15 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

cwire_vtop VTOP VSS 50f
cwire_vbot VBOT VSS 50f

.ends swing
