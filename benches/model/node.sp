model replica node, its capacitance, its discharge current and the trip latency

.include "@HEADER@"
.include "@NETLIST@"
.option method=gear reltol=1e-5

* biases at the levels of the bias run
vrail vdd 0 @V_RAIL@
vpb pb 0 @PB@
vpc pc 0 @PC@
vtop vtop 0 @V_TOP@
vbot vbot 0 @V_BOT@
itap vdd tap @I_X@
ihys vdd hys @I_X@
vstartb startb 0 @V_RAIL@
vclampb clampb 0 @V_RAIL@

* vc forced, so the trigger sees the ramp but the sink cannot move it
vvc vc 0 pwl(@RAMP@)

xrdly vdd 0 tap vtop startb clampb out outb vc rdly
xcist vdd 0 vc vbot pb pc hys out outb cist

.control
set num_threads=1
save v(vc) v(out) v(tap) i(vvc)
tran 10n @STOP@ 0 @STEP@
@MEASURES@
rusage time
.endc
.end
