.subckt startup VDD VSS PD PDB PB PC LA ALIVE

* kick, charged through the pdb edge or the supply ramp
* no static pull-up on kick, so the cell draws only the replica unit once the core runs
xckick kick pdb cap_cmim w=11.5u l=11.5u $ 200 fF against about 10 fF on kick
xmkr kick pd vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ holds kick low in power-down
xmkoff kick sense vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ clears kick once the core runs

* injector pulls pc down until kick is cleared, which opens the diode stack of the core
xminj pc kick vss vss sg13_lv_nmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ microamps at full kick, small leakage on pc once off

* replica unit against a fraction of a unit from la
* sense rises only once a cascoded unit delivers its current with its drain above the inverter trip
xmru ru pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ one unit
xmrc sense pc ru vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
* sink of about 0.4 unit, a stack of wide devices because a single narrow one drifts to twice a unit when fast and hot
xmrs1 sense la sk1 vss sg13_lv_nmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ w/l 1/800 of xmn1 as a stack of 8
xmrs2 sk1 la sk2 vss sg13_lv_nmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ w/l 1/800 of xmn1 as a stack of 8
xmrs3 sk2 la sk3 vss sg13_lv_nmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ w/l 1/800 of xmn1 as a stack of 8
xmrs4 sk3 la sk4 vss sg13_lv_nmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ w/l 1/800 of xmn1 as a stack of 8
xmrs5 sk4 la sk5 vss sg13_lv_nmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ w/l 1/800 of xmn1 as a stack of 8
xmrs6 sk5 la sk6 vss sg13_lv_nmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ w/l 1/800 of xmn1 as a stack of 8
xmrs7 sk6 la sk7 vss sg13_lv_nmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ w/l 1/800 of xmn1 as a stack of 8
xmrs8 sk7 la vss vss sg13_lv_nmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ w/l 1/800 of xmn1 as a stack of 8

xmrd1 sense pd reset vss sg13_lv_nmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ power-down reset, stacked because one device leaked more than a unit when fast and hot
xmrd2 reset pd vss vss sg13_lv_nmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same

* alive = sense and not pd
xmi1n senseb sense vss vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long against crowbar on a slow input
xmi1p senseb sense vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same
xmo1n alive senseb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ nor
xmo2n alive pd vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ nor
xmo1p nor1 pd vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=2.4u pd=2.4u $ series pair, twice the width
xmo2p alive senseb nor1 vdd sg13_lv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=2.4u pd=2.4u $ same

cwire_kick kick vss 5f
.ends startup
