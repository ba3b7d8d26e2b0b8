.subckt cist VDD VSS VC VBOT PB PC HYS OUT OUTB

* reference side, a copy of the bottom diode at 5 na
* both halves are 1/8 in 1u segments, so the trip sits where vc meets vbot
xmr1 mr1 VBOT VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr2 mr2 VBOT mr1 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr3 mr3 VBOT mr2 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr4 mr4 VBOT mr3 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr5 mr5 VBOT mr4 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr6 mr6 VBOT mr5 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr7 mr7 VBOT mr6 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr8 nd VBOT mr7 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnd nd nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u $ 130 na/sq at 5 na

* sense side
xms1 ms1 VC VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms2 ms2 VC ms1 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3 ms3 VC ms2 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4 ms4 VC ms3 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms5 ms5 VC ms4 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms6 ms6 VC ms5 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms7 ms7 VC ms6 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms8 sense VC ms7 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmk sense nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u $ copy of xmnd, at the same vds when balanced

* hysteresis, acting only once out is high
* the tap always runs into its own column string, and a copy of that string steals its current from the
* reference diode while out is high, so the trip point stays at vbot and only the return threshold moves.
* steering the tap itself onto the sense node left it floating at hys code 0 and stalled the time step.
xmh1 HYS HYS h1 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ pixel device, four in series as one column string
xmh2 h1 HYS h2 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmh3 h2 HYS h3 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmh4 h3 HYS VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc1 hc HYS c1 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ copy of the string
xmc2 c1 HYS c2 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc3 c2 HYS c3 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc4 c3 HYS VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmsw1 nd OUT hs VSS sg13_lv_nmos w=0.15u l=5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ stacked, its off leak must stay far below the 5 na reference
xmsw2 hs OUT hc VSS sg13_lv_nmos w=0.15u l=5u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* latch, one unit onto the sense node once out is high
* the sink stops at the trip, which leaves vc at the balance point, and without this the trigger hovered there
* with its output near mid-rail and its crowbar current pulling the rail, and c_d with it, back across the trip.
xmlu la1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmlc la2 PC la1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmls sense OUTB la2 VDD sg13_lv_pmos w=0.15u l=5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long, its off leak is a thousandth of the reference

* gain stage
* 0.15/4 leaks under 0.5 na at vgs = 0 when fast and hot, a fifth of its load
xmg gain sense VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmgu1 g1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ four units of load
xmgc1 gain PC g1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgu2 g2 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgc2 gain PC g2 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgu3 g3 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgc3 gain PC g3 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgu4 g4 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgc4 gain PC g4 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u

* output inverters
xmon OUT gain VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long against crowbar on the slow gain node
xmop OUT gain VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmobn OUTB OUT VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long against crowbar on the rail that c_d is tied to
xmobp OUTB OUT VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u

cwire_sense sense VSS 10f
cwire_gain gain VSS 5f
cwire_nd nd VSS 5f
cwire_hc hc VSS 2f
cwire_out OUT VSS 2f

.ends cist
