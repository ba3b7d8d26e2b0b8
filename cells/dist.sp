.subckt dist VDD VSS IN PB PC PD L0 L1 L2 L3 L4 L5 L6 L7 LR

* input diode, two copies of the output device
* w/l 1/200 puts code 1 at about 125 na/sq, twenty times the vgs = 0 leak when fast and hot, so the diode keeps vds above 3 ut.
xin0 IN IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ copy of the line device
xin1 IN IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ copy of the line device

* lines
xml0 al0 IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ 36 um2 for 0.6 mv sigma, 0.3 um wide so the 4 nm width sigma stays near 1.3%
xcl0 L0 NC al0 VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 2 sq, low vgs so the line device keeps its vds at code 31
xml1 al1 IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ line device
xcl1 L1 NC al1 VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode
xml2 al2 IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ line device
xcl2 L2 NC al2 VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode
xml3 al3 IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ line device
xcl3 L3 NC al3 VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode
xml4 al4 IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ line device
xcl4 L4 NC al4 VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode
xml5 al5 IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ line device
xcl5 L5 NC al5 VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode
xml6 al6 IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ line device
xcl6 L6 NC al6 VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode
xml7 al7 IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ line device
xcl7 L7 NC al7 VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode
xmlr alr IN VSS VSS sg13_lv_nmos w=0.3u l=120u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ line device
xclr LR NC alr VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode

* cascode bias, two units into three stacked diodes
xbu0 sb0 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xbc0 NC PC sb0 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xbu1 sb1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xbc1 NC PC sb1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xbd2 NC NC nm1 VSS sg13_lv_nmos w=0.15u l=30u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 250 na/sq at 1.25 na, a diode when fast and hot, small gate on nc
xbd1 nm1 nm1 nm0 VSS sg13_lv_nmos w=0.15u l=30u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same
xbd0 nm0 nm0 VSS VSS sg13_lv_nmos w=0.15u l=30u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same

* power-down clamp of nc
xpd NC PD VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ off leak under 0.2 na against 1.25 na

cwire_in IN VSS 20f
cwire_nc NC VSS 20f
.ends dist
