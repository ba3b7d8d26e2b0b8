.subckt startup VDD VSS PD PDB PB PC LA ALIVE

* kick, low while armed
* kickb holds its level on the capacitor while the rail comes up, so the injector runs on a wake and on a supply ramp alike.
* only a unit copy of the core current lifts it, so the kick cannot end while the core is off, however low the rail.
xckick kickb vss cap_cmim w=8u l=8u $ 96 ff against a few ff of gate and junction
xmkr kickb pd la vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ arms the kick in power-down, source on la, see xmrd
xmkoff kickb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ one unit, clears the kick with the core's own current

* injector
* a pmos pull-down on pc stops by itself near its threshold, and once off its gate sits above pc, so it leaks nothing into the diode leg.
xminj vss kickb pc vdd sg13_lv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ about a microamp at full kick

* level detector
* sense is fed by a cascoded replica unit (j1 at pb) and sunk from la (the r leg). their ratio is 2 r exp(-v_r/u_t),
* so with r = 0.75 to 0.97 at the operating point (corner spread) sense rises once v_r, and so the core current, passes 60 to 95% of its value.
xmru ru pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ one unit
xmrc sense pc ru vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xmrs1 sense la sk1 vss sg13_lv_nmos w=0.5u l=80u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ stack of 9 at twice the l of a mirror finger
xmrs2 sk1 la sk2 vss sg13_lv_nmos w=0.5u l=80u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ see xmrs1
xmrs3 sk2 la sk3 vss sg13_lv_nmos w=0.5u l=80u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ see xmrs1
xmrs4 sk3 la sk4 vss sg13_lv_nmos w=0.5u l=80u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ see xmrs1
xmrs5 sk4 la sk5 vss sg13_lv_nmos w=0.5u l=80u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ see xmrs1
xmrs6 sk5 la sk6 vss sg13_lv_nmos w=0.5u l=80u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ see xmrs1
xmrs7 sk6 la sk7 vss sg13_lv_nmos w=0.5u l=80u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ see xmrs1
xmrs8 sk7 la sk8 vss sg13_lv_nmos w=0.5u l=80u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ see xmrs1
xmrs9 sk8 la vss vss sg13_lv_nmos w=0.5u l=80u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ see xmrs1

* power-down reset of sense
* an off lv nmos leaks 1 to 3 na when fast and hot whatever its length, more than a unit. with its source on la,
* which is clamped to vss in power-down and sits near 0.15 v while running, the reset leaks a hundred times less.
xmrd sense pd la vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ narrow, leaks into la

* bypass of the replica cascode once sense trips
* near the trip the sink takes almost all of the replica unit, so without it sense would rest near mid-rail and the
* inverter would draw up to 0.2 ua when fast and hot. it passes only the current of the replica unit, so it cannot
* hold sense high while the core is off, as a pull-up to vdd did at the start of a supply ramp.
xmfb sense senseb ru vdd sg13_lv_pmos w=0.15u l=0.5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ a switch

* alive = sense and not pd
xmi1n senseb sense vss vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long against crowbar on a slow input
xmi1p senseb sense vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same
xmo1n alive senseb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ nor
xmo2n alive pd vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ nor
xmo1p nor1 pd vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=2.4u pd=2.4u $ series pair, twice the width
xmo2p alive senseb nor1 vdd sg13_lv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=2.4u pd=2.4u $ same

cwire_kickb kickb vss 5f
.ends startup
