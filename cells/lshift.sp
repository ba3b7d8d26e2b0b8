.subckt lshift IN OUT OUTB VDDH VDDL VSS

* input inverter on the low side
xmninv inb in vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long channel keeps off-state leakage low
xmpinv inb in vddl vddl sg13_lv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ twice the nmos width for a symmetric trip

* pull-downs
xmn1 outb in vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ must overpower mp1 by 3x at 1.08 v
xmn2 out inb vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same

* cross-coupled load
xmp1 outb out vddh vddh sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak so the nmos wins the fight
xmp2 out outb vddh vddh sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ same

cwire_out out vss 2f
cwire_outb outb vss 2f
.ends lshift
