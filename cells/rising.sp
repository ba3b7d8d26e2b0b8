.subckt rising VDD VSS VDDA PD PB READY RISING

* vdda drives a stacked nmos diode through xcrise, on top of 28 units of standing bias. a copy of the diode is
* compared on cmp with 29 units, so rising is high while c*dvdda/dt exceeds one unit (0.42 mv/us at tt), and
* falls about c*n*u_t/(28 units) after the ramp. the top devices give the copy the diode's own vds, because
* the lv nmos moves by about 5% per 100 mv of vds even at l=20u.
xcrise vdda rise cap_cmim w=31.6u l=31.6u $ 1.5 pf, one unit at 0.42 mv/us

* power-down hold
* rise is held at vss in power-down by a stack rather than through la, because with the bias off after ready
* rise sits below la and a reset to la would draw a few na out of the reference when fast and hot.
xmrh1 rise pd rh vss sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ stacked against the off leakage
xmrh2 rh pd vss vss sg13_lv_nmos w=0.15u l=10u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same

* stacked diode and its copy
xmrdi rise rise vss vss sg13_lv_nmos w=1.5u l=15u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ 150 na/sq at tt, gate area kept small against the fall time
xmrdt top top rise vss sg13_lv_nmos w=0.5u l=5u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ same density, only sets the vds of xmrco
xmrco mid rise vss vss sg13_lv_nmos w=1.5u l=15u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ copy of xmrdi
xmrct cmp top mid vss sg13_lv_nmos w=0.5u l=5u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ copy of xmrdt, keeps the copy's drain off cmp

* standing bias and reference
* each group's switch, gate on ready, also acts as its cascode while ready is low, so both groups see the same
* vsd and only small drains load cmp. both are off once ready rises.
xmrb1 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb2 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb3 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb4 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb5 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb6 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb7 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb8 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb9 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb10 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb11 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb12 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb13 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb14 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb15 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb16 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb17 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb18 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb19 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb20 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb21 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb22 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb23 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb24 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb25 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb26 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb27 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrb28 rb pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrbc top ready rb vdd sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ cascode and switch
xmrr1 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr2 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr3 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr4 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr5 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr6 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr7 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr8 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr9 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr10 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr11 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr12 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr13 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr14 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr15 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr16 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr17 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr18 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr19 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr20 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr21 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr22 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr23 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr24 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr25 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr26 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr27 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr28 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrr29 rr pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ unit
xmrrc cmp ready rr vdd sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ same

* rising = not cmp and not ready
xmqn1 rising cmp vss vss sg13_lv_nmos w=0.6u l=0.15u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ low threshold and little gate on cmp
xmqn2 rising ready vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ nor
xmqp1 nr1 ready vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak series pair, limits the crowbar while cmp passes
xmqp2 rising cmp nr1 vdd sg13_lv_pmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same
.ends rising
