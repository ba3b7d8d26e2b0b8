model bias, x tap and swing from the zero state

.include "@HEADER@"
.include "@NETLIST@"
.option method=gear reltol=1e-5 klu

.include "@ROOT@/benches/model/controls.sp"
.include "@ROOT@/benches/model/codes.sp"

* replica held in reset with its sink running, as during the start pulse
vstartb startb_src 0 0
rstartb startb_src startb 1k
vstop stop_src 0 0
rstop stop_src stop 1k
vstopb stopb_src 0 {vdd}
rstopb stopb_src stopb 1k

xheader vdda vdd pd header
xref vdd 0 pd pdb pb pc la la ref
xstartup vdd 0 pd pdb pb pc la alive startup
cwire_pb pb 0 200f
cwire_pc pc 0 200f

xdacx vdd 0 pb pc bx0 bx1 bx2 bx3 bx4 bbx0 bbx1 bbx2 bbx3 bbx4 pd dx dac5
xdistx vdd 0 dx pb pc pd lines lines lines lines lines lines lines lines lxr dist
vlines lines 0 {vdd-0.45}
cwire_lxr lxr 0 50f
xrxx vdd 0 lxr pb pc clamp clampb boost boostb pd tapx rx
vtap tapx tap 0

xswing vdd 0 pb pc vtop vbot swing
cwire_vtop vtop 0 100f
cwire_vbot vbot 0 100f
xrdly vdd 0 tap vtop startb clampb stop stopb vc rdly

.control
set num_threads=1
save v(vdd) v(pb) v(pc) v(la) v(dx) v(lxr) v(tap) v(vtop) v(vbot) v(vc) i(vtap)
tran 100n @STOP@ 0 @STEP@ uic
@MEASURES@
rusage time
.endc
.end
