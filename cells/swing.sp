.subckt swing VDD VSS PB PC VTOP VBOT

* unit sources, four units
xmut1 at1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ shared unit
xmct1 nt PC at1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ shared unit cascode
xmut2 at2 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmct2 nt PC at2 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmut3 at3 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmct3 nt PC at3 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmut4 at4 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmct4 nt PC at4 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u

* nmos sink bias
xmnd nt nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u $ 130 na/sq at 2.5 na, twenty times the fast_hot floor

* top sink, 20 na
* the replica resets its capacitor straight onto vtop, so this branch runs at sixteen units to recharge 1 pF within the start pulse
xmst1 VTOP nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmst2 VTOP nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmst3 VTOP nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmst4 VTOP nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmst5 VTOP nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmst6 VTOP nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmst7 VTOP nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmst8 VTOP nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u

* bottom sink, 5 na
xmsb1 VBOT nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmsb2 VBOT nt VSS VSS sg13_lv_nmos w=0.3u l=16u as=0.09p ad=0.09p ps=2.2u pd=2.2u

* top diode, w/l 8 at 20 na
* every swing device is made of 1u long segments, so top, bottom and the trigger's pair share one length
xmdt VTOP VTOP VDD VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 2.5 na/sq, above the 2 na/sq floor rule

* bottom diode, w/l 1/8 at 5 na
xmdb1 b1 VBOT VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 40 na/sq, sixteen times the top
xmdb2 b2 VBOT b1 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb3 b3 VBOT b2 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb4 b4 VBOT b3 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb5 b5 VBOT b4 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb6 b6 VBOT b5 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb7 b7 VBOT b6 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb8 VBOT VBOT b7 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

cwire_vtop VTOP VSS 50f
cwire_vbot VBOT VSS 50f

.ends swing
