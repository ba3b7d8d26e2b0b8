* three fingers of one pmos, one of them flipped, a second size, a resistor and a capacitor
.subckt pair VDD VSS A B
X0 A B VDD VDD sg13_lv_pmos ad=0.4p pd=3u as=0.2p ps=1.5u w=1.25u l=4u pre_layout=0
X1 VDD B A VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0p ps=0u w=1.25u l=4u pre_layout=0
X2 A B VDD VDD sg13_lv_pmos ad=0.3p pd=1.5u as=0.1p ps=1u w=1.25u l=4u pre_layout=0
X3 A B VDD VDD sg13_lv_pmos ad=0.3p pd=1.5u as=0.1p ps=1u w=1.25u l=1u pre_layout=0
X4 A VSS VSS rsil l=46u w=0.5u
C0 A VSS 1.5e-15
.ends pair
