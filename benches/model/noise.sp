model noise of the discharge current and the swing

.include "@HEADER@"
.include "@NETLIST@"

* the settled macro with static controls
vdda vdda 0 dc {vdd} ac 1
vpd pd 0 0
vpdb pdb 0 {vdd}
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vboost boost 0 0
vboostb boostb 0 {vdd}
vstartb startb 0 {vdd}
vstop stop 0 0
vstopb stopb 0 {vdd}
.include "@ROOT@/benches/model/codes.sp"

xheader vdda vdd pd header
xref vdd 0 pd pdb pb pc la la ref
xstartup vdd 0 pd pdb pb pc la alive startup
xdacx vdd 0 pb pc bx0 bx1 bx2 bx3 bx4 bbx0 bbx1 bbx2 bbx3 bbx4 pd dx dac5
xdistx vdd 0 dx pb pc pd lines lines lines lines lines lines lines lines lxr dist
vlines lines 0 {vdd-0.45}
xrxx vdd 0 lxr pb pc clamp clampb boost boostb pd tapx rx
vtap tapx tap 0
xswing vdd 0 pb pc vtop vbot swing
xrdly vdd 0 tap vtop startb clampb stop stopb vc rdly

* vc held in mid swing, its current read as a voltage of 1 V/nA
vvc vc 0 @V_MID@
hsink isink 0 vvc 1e9

* the reference has a zero-current solution, so the operating point is steered to the bias run's
.nodeset @NODESET@

.control
set num_threads=1
op
let noise_i_x = i(vtap)
echo "noise_i_x = $&noise_i_x"
noise v(isink) vdda dec 10 @F_LOW@ @F_HIGH@
wrdata @SINK@ noise1.onoise_spectrum
noise v(vtop,vbot) vdda dec 10 @F_LOW@ @F_HIGH@
wrdata @SWING@ noise3.onoise_spectrum
rusage time
.endc
.end
