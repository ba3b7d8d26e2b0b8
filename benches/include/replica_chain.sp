* x code 16
vhigh high 0 {vdd}
rx4 high bx4 1k
rxb0 high bbx0 1k
rxb1 high bbx1 1k
rxb2 high bbx2 1k
rxb3 high bbx3 1k
rx0 bx0 0 1k
rx1 bx1 0 1k
rx2 bx2 0 1k
rx3 bx3 0 1k
rxb4 bbx4 0 1k

* hys code from the parameters
vh0 bh0_src 0 {vdd*hys0}
vh1 bh1_src 0 {vdd*hys1}
vh2 bh2_src 0 {vdd*hys2}
vh3 bh3_src 0 {vdd*hys3}
vh4 bh4_src 0 {vdd*hys4}
vhb0 bbh0_src 0 {vdd*(1-hys0)}
vhb1 bbh1_src 0 {vdd*(1-hys1)}
vhb2 bbh2_src 0 {vdd*(1-hys2)}
vhb3 bbh3_src 0 {vdd*(1-hys3)}
vhb4 bbh4_src 0 {vdd*(1-hys4)}
rh0 bh0_src bh0 1k
rh1 bh1_src bh1 1k
rh2 bh2_src bh2 1k
rh3 bh3_src bh3 1k
rh4 bh4_src bh4 1k
rhb0 bbh0_src bbh0 1k
rhb1 bbh1_src bbh1 1k
rhb2 bbh2_src bbh2 1k
rhb3 bbh3_src bbh3 1k
rhb4 bbh4_src bbh4 1k

* code wires
cwire_bx0 bx0 0 100f
cwire_bx1 bx1 0 100f
cwire_bx2 bx2 0 100f
cwire_bx3 bx3 0 100f
cwire_bx4 bx4 0 100f
cwire_bbx0 bbx0 0 100f
cwire_bbx1 bbx1 0 100f
cwire_bbx2 bbx2 0 100f
cwire_bbx3 bbx3 0 100f
cwire_bbx4 bbx4 0 100f
cwire_bh0 bh0 0 100f
cwire_bh1 bh1 0 100f
cwire_bh2 bh2 0 100f
cwire_bh3 bh3 0 100f
cwire_bh4 bh4 0 100f
cwire_bbh0 bbh0 0 100f
cwire_bbh1 bbh1 0 100f
cwire_bbh2 bbh2 0 100f
cwire_bbh3 bbh3 0 100f
cwire_bbh4 bbh4 0 100f

* reference
xheader vdda vdd pd header
xref vdd 0 pd pdb pb pc la la ref
xstartup vdd 0 pd pdb pb pc la alive startup
cwire_pb pb 0 200f
cwire_pc pc 0 200f

* x channel
* the eight column lines sit at a bench supply near the receiver gate level, since they do not reach the replica
xdacx vdd 0 pb pc bx0 bx1 bx2 bx3 bx4 bbx0 bbx1 bbx2 bbx3 bbx4 pd dx dac5
xdistx vdd 0 dx pb pc pd lines lines lines lines lines lines lines lines lxr dist
vlines lines 0 {vdd-0.45}
cwire_lxr lxr 0 50f
xrxx vdd 0 lxr pb pc clamp clampb boost boostb pd tapx rx

* hysteresis channel
xdach vdd 0 pb pc bh0 bh1 bh2 bh3 bh4 bbh0 bbh1 bbh2 bbh3 bbh4 pd dh dac5
xdisth vdd 0 dh pb pc pd lines lines lines lines lines lines lines lines lhr dist
cwire_lhr lhr 0 50f
xrxh vdd 0 lhr pb pc clamp clampb boost boostb pd taph rx

* swing, replica pixel and trigger
xswing vdd 0 pb pc vtop vbot swing
cwire_vtop vtop 0 100f
cwire_vbot vbot 0 100f
xrdly vdd 0 tapx vtop startb clampb out outb vc rdly
xcist vdd 0 vc vbot pb pc taph out outb cist
