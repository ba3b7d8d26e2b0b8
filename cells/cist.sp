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

* reference diode, eight strings of two 0.3/8 units
xmnd1a nd nd nd1 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u $ 33 na/sq at 5 na, so nd stays low at slow_cold; 38 um2 against the sink's mismatch
xmnd1b nd1 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd2a nd nd nd2 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd2b nd2 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd3a nd nd nd3 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd3b nd3 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd4a nd nd nd4 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd4b nd4 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd5a nd nd nd5 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd5b nd5 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd6a nd nd nd6 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd6b nd6 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd7a nd nd nd7 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd7b nd7 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd8a nd nd nd8 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd8b nd8 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u

* sense side
xms1 ms1 VC VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms2 ms2 VC ms1 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3 ms3 VC ms2 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4 ms4 VC ms3 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms5 ms5 VC ms4 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms6 ms6 VC ms5 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms7 ms7 VC ms6 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms8 sense VC ms7 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* reference sink, a copy of the diode
* the comparator trips where sense meets nd, so the sink runs at the diode's own v_ds even where both sit
* in triode at fast_hot, and leakage of the pair cancels.
xmk1a sense nd k1 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk1b k1 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk2a sense nd k2 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk2b k2 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk3a sense nd k3 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk3b k3 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk4a sense nd k4 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk4b k4 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk5a sense nd k5 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk5b k5 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk6a sense nd k6 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk6b k6 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk7a sense nd k7 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk7b k7 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk8a sense nd k8 VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk8b k8 nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u

* comparator, sense against nd
xmtu1 t1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ four units of tail
xmtc1 tail PC t1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtu2 t2 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtc2 tail PC t2 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtu3 t3 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtc3 tail PC t3 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtu4 t4 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtc4 tail PC t4 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmps pd sense tail VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small gate on the slow sense node
xmpr pg nd tail VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmld pd pd VSS VSS sg13_lv_nmos w=0.15u l=16u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 133 na/sq at 1.25 na
xmlo pg pd VSS VSS sg13_lv_nmos w=0.15u l=16u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* clamps
* once tripped, sense and pg rise only to about one pmos threshold, so both return within the start pulse.
* left free, they reached the rail and held out high for 8 us after start fell.
xmcs VSS VSS sense VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcg VSS VSS pg VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* gain stage
* 16 x 0.15/1 leaks under a tenth of its load at fast_hot with pg at vss, and adds little gate to pg
xmg1 gain pg gs1 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg2 gs1 pg gs2 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg3 gs2 pg gs3 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg4 gs3 pg gs4 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg5 gs4 pg gs5 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg6 gs5 pg gs6 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg7 gs6 pg gs7 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg8 gs7 pg gs8 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg9 gs8 pg gs9 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg10 gs9 pg gs10 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg11 gs10 pg gs11 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg12 gs11 pg gs12 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg13 gs12 pg gs13 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg14 gs13 pg gs14 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg15 gs14 pg gs15 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg16 gs15 pg VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmgu1 g1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ four units of load
xmgc1 gain PC g1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgu2 g2 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgc2 gain PC g2 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgu3 g3 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgc3 gain PC g3 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgu4 g4 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgc4 gain PC g4 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u

* hysteresis, acting only once out is high
* the tap always runs into its own column string. A copy of that string sits on nd and steals from the
* reference diode once its gate is switched onto hys, so the trip stays at vbot and only the return moves.
* Steering the copy's drain instead shared its parked node onto nd and threw the trigger back.
xmh1 HYS HYS h1 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ pixel device, four in series as one column string
xmh2 h1 HYS h2 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmh3 h2 HYS h3 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmh4 h3 HYS VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc1 nd hg c1 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ copy of the string, its off leak the same at every code
xmc2 c1 hg c2 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc3 c2 hg c3 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc4 c3 hg VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmhp hg hyson HYS VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmhz hg OUTB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* hyson follows outb, so the copy turns on only after out has crossed half rail
xmyn hyson OUTB VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmyp hyson OUTB VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* latch, one unit onto the sense node once out is high
* the sink stops at the trip, which leaves vc at the balance point, and without this the trigger hovered there
* with its output near mid-rail and its crowbar current pulling the rail, and c_d with it, back across the trip.
xmlu la1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmlc la2 PC la1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmls sense OUTB la2 VDD sg13_lv_pmos w=0.15u l=5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long, its off leak is a thousandth of the reference

* output inverters
xmon OUT gain VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long against crowbar on the slow gain node
xmop OUT gain VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmobn OUTB OUT VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long against crowbar on the rail that c_d is tied to
xmobp OUTB OUT VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u

cwire_sense sense VSS 10f
cwire_gain gain VSS 5f
cwire_nd nd VSS 5f
cwire_pg pg VSS 2f
cwire_hg hg VSS 2f
cwire_OUT OUT VSS 2f

.ends cist
