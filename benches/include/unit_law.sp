* unit copy of the reference
xunit_m unit_s pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xunit_c unit_d pc unit_s vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
vunit unit_d 0 0

* expected unit current, u_t ln 2 across a copy of r_ref, whose leg carries 104 units
xlaw_high vdda law_mid 0 rhigh w=1u l=18.6u
xlaw_sil law_mid law_top 0 rsil w=0.5u l=18360u
blaw vdda law_top v=0.693147*8.617333e-5*(temper+273.15)

* conducting state of the reference, from a transient at tt
.nodeset v(pb)={vdd-0.21} v(pc)={vdd-0.42} v(xref.d2)={vdd-0.23} v(xref.rtop)={vdd-0.018} v(xref.rmid)={vdd-0.002}
.nodeset v(xref.nc)=0.53 v(la)=0.21 v(xref.na)=0.21
