.subckt startup VDD VSS PD PDB PB PC LA ALIVE

* kick, low while armed
* kickb holds its level on the capacitor while the rail comes up, so the injector runs on a wake and on a supply ramp alike.
* only a unit copy of the core current lifts it, so the kick cannot end while the core is off, however low the rail.
xckick kickb vss cap_cmim w=8u l=8u $ 96 ff against a few ff of gate and junction
xmkr kickb pd la vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ arms the kick in power-down, source on la, see xmrd
xmkoff kickb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ one unit, clears the kick with the core's own current

* kickb latched to the rail once past mid-supply
* without it kickb settles where the injector's off current equals the units, and the injector then feeds about
* a unit into pc when fast and hot.
xmkl kickb kick vdd vdd sg13_lv_pmos w=0.15u l=6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weaker than xmkr in power-down, and long so that the latch snaps over a few us

* injector
* a pmos pull-down on pc stops by itself near its threshold, and once off its gate sits above pc, so it leaks nothing into the diode leg.
xminj vss kickb pc vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ wide, pc sits only just above its threshold when slow and cold

* kick, buffered
xmkin kick kickb vss vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long against crowbar on the slow kickb edge
xmkip kick kickb vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same

* hold timer
* about eight units of the core current charge primed, so the detector is released a few us after the core
* conducts and long before the kick ends. primed starts at vss on a wake and on a ramp alike.
xcprimed primed vss cap_cmim w=2.6u l=2.6u $ 10 ff against the header step through the junction of xmpc
xmpr primed pd la vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ source on la, see xmrd
xmpc primed pb vdd vdd sg13_lv_pmos w=1.25u l=0.5u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ short, about eight units with one unit of junction

* armed until primed has left vss
xman armed primed vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ strong against xmap
xmap armed primed vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak

* levels below the thresholds
* at the start of a supply ramp every device here is below threshold, and the header lifts the rail by a few
* hundred mv within tens of us. the capacitors then set the levels, armed and senseb high and sense low, so that
* junction coupling cannot raise alive.
xcarmed vdd armed cap_cmim w=3.65u l=3.65u $ 20 ff
xcsenseb vdd senseb cap_cmim w=3.65u l=3.65u $ 20 ff
xcsense sense vss cap_cmim w=3.65u l=3.65u $ 20 ff

* level detector
* sense is fed by five cascoded replica units at the diode leg's density and sunk by four mirror fingers in series
* on la, which carry 6.5 units exp(-v_r/u_t). the sink wins by 1.3 with the core off and loses by 1.54 at the
* operating point, so sense rises once v_r passes about 40% of its value, and only while the replica cascodes have
* headroom. the low trip keeps alive below the settled current on a 3 sigma die, and the net unit and a half at the
* operating point lifts sense within a few us.
xmru1 ru pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmru2 ru pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmru3 ru pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmru4 ru pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmru5 ru pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrc1 sense pc ru vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xmrc2 sense pc ru vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xmrc3 sense pc ru vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xmrc4 sense pc ru vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xmrc5 sense pc ru vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit cascode
xmrs1 sense la sk1 vss sg13_lv_nmos w=0.5u l=40u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ mirror finger
xmrs2 sk1 la sk2 vss sg13_lv_nmos w=0.5u l=40u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ mirror finger
xmrs3 sk2 la sk3 vss sg13_lv_nmos w=0.5u l=40u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ mirror finger
xmrs4 sk3 la vss vss sg13_lv_nmos w=0.5u l=40u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ mirror finger

* resets of sense
* an off lv nmos leaks 1 to 3 na when fast and hot whatever its length, more than a unit. with their sources on la,
* which is clamped to vss in power-down and sits near 0.15 v while running, the resets leak a hundred times less.
* sense is held low while the kick is armed, because with the core off both replica and sink only leak and sense would float.
xmrd sense pd la vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ narrow, leaks into la
xmrk sense armed la vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same

* bypass of the replica cascodes once sense trips
* sense then rests near the rail, and the inverter draws no crowbar current.
xmfb sense senseb ru vdd sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long, a fast snap of sense stalled the timestep

* alive = sense and not pd
xmi1n senseb sense vss vss sg13_lv_nmos w=0.15u l=0.3u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ small gate, the gate current of a 0.15/2 held sense 0.3 v below the rail when fast and hot
xmi1p senseb sense vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ beats the off nmos at a few hundred mv of rail when fast and hot
xmo1n alive senseb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ nor
xmo2n alive pd vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ nor
xmo1p nor1 pd vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=2.4u pd=2.4u $ series pair, twice the width
xmo2p alive senseb nor1 vdd sg13_lv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=2.4u pd=2.4u $ same

.ends startup
