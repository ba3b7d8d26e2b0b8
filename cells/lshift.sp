.subckt lshift IN OUT OUTB VDDH VDDL VSS

* input inverter on the low rail
xmninv inb in vss vss sg13_lv_nmos w=0.15u l=5u as=0.0525p ad=0.0525p ps=1u pd=1u $ balances channel and gate leakage into vddl at fast_hot
xmpinv inb in vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.105p ad=0.105p ps=1.3u pd=1.3u $ charges the 6 um2 gate of xmn2 in tens of ns

* pull-downs
xmn1 outb in vss vss sg13_lv_nmos w=0.15u l=40u as=0.0525p ad=0.0525p ps=1u pd=1u $ the off one sets the vddh leakage, about 0.3 na at fast_hot
xmn2 out inb vss vss sg13_lv_nmos w=0.15u l=40u as=0.0525p ad=0.0525p ps=1u pd=1u $ same

* pull-ups, input-gated so that the pull-down meets little opposition
xmpi1 up1 in vddh vddh sg13_lv_pmos w=0.15u l=1u as=0.0525p ad=0.0525p ps=1u pd=1u $ vsg at most 0.24 v while its pull-down acts
xmp1 outb out up1 vddh sg13_lv_pmos w=0.15u l=0.5u as=0.0525p ad=0.0525p ps=1u pd=1u $ small gate area, gate tunnelling from vddh stays near 30 pa
xmpi2 up2 inb vddh vddh sg13_lv_pmos w=0.15u l=1u as=0.0525p ad=0.0525p ps=1u pd=1u $ same as xmpi1
xmp2 out outb up2 vddh sg13_lv_pmos w=0.15u l=0.5u as=0.0525p ad=0.0525p ps=1u pd=1u $ same as xmp1

cwire_in in vss 1f
cwire_out out vss 2f
cwire_outb outb vss 2f
.ends lshift
