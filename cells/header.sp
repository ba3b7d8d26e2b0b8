.subckt header VDDA VDDSW PD

xmsw vddsw pd vdda vdda sg13_lv_pmos w=2.5u l=1u as=0.75p ad=0.75p ps=6.6u pd=6.6u $ about 3 mv at 0.5 ua when slow and cold, l=1u halves the off leakage of l=0.5u
.ends header
