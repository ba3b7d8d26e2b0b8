Level shifter with its high rail above and below its low rail, delays and static supply currents

.param other={2.4 - vdd}
.csparam vdd={vdd}
.csparam other={other}

* supplies: above has vddh on the other rail, below has vddl on it
vhigh_above vddh_above 0 {other}
vlow_above vddl_above 0 {vdd}
vhigh_below vddh_below 0 {vdd}
vlow_below vddl_below 0 {other}

* input rises at 10 us and falls at 30 us
vin_above in_above_src 0 pwl(0 0 10u 0 10.005u {vdd} 30u {vdd} 30.005u 0)
vin_below in_below_src 0 pwl(0 0 10u 0 10.005u {other} 30u {other} 30.005u 0)
rin_above in_above_src in_above 1k
rin_below in_below_src in_below 1k

xabove in_above out_above outb_above vddh_above vddl_above 0 lshift
xbelow in_below out_below outb_below vddh_below vddl_below 0 lshift

* next stage, an analog gate on each output
cwire_out_above out_above 0 20f
cwire_outb_above outb_above 0 20f
cwire_out_below out_below 0 20f
cwire_outb_below outb_below 0 20f

.control
set num_threads=1
save in_above in_below out_above outb_above out_below outb_below
+ vhigh_above#branch vlow_above#branch vhigh_below#branch vlow_below#branch
tran 1n 50u 0 50n

* above
let high = other
let low = vdd
meas tran a_in_rise when v(in_above)=low/2 rise=1
meas tran a_in_fall when v(in_above)=low/2 fall=1
meas tran a_out_rise when v(out_above)=high/2 rise=1
meas tran a_out_fall when v(out_above)=high/2 fall=1
meas tran a_outb_rise when v(outb_above)=high/2 rise=1
meas tran a_outb_fall when v(outb_above)=high/2 fall=1
meas tran a_out_high min v(out_above) from=25u to=30u
meas tran a_out_low max v(out_above) from=45u to=50u
meas tran a_outb_high min v(outb_above) from=45u to=50u
meas tran a_outb_low max v(outb_above) from=25u to=30u
let full = a_out_high gt 0.98*high & a_outb_high gt 0.98*high & a_out_low lt 0.02*high & a_outb_low lt 0.02*high
let delays = vector(4)
let delays[0] = a_out_rise - a_in_rise
let delays[1] = a_outb_fall - a_in_rise
let delays[2] = a_out_fall - a_in_fall
let delays[3] = a_outb_rise - a_in_fall
let delay_ns = 1e9*vecmax(delays)
if full & vecmin(delays) gt 0
  echo "above_delay_ns = $&delay_ns"
end
meas tran a_high_in_high avg i(vhigh_above) from=25u to=30u
meas tran a_high_in_low avg i(vhigh_above) from=45u to=50u
meas tran a_low_in_high avg i(vlow_above) from=25u to=30u
meas tran a_low_in_low avg i(vlow_above) from=45u to=50u
let current_pa = -1e12*a_high_in_high
echo "above_vddh_in_high_pa = $&current_pa"
let current_pa = -1e12*a_high_in_low
echo "above_vddh_in_low_pa = $&current_pa"
let current_pa = -1e12*a_low_in_high
echo "above_vddl_in_high_pa = $&current_pa"
let current_pa = -1e12*a_low_in_low
echo "above_vddl_in_low_pa = $&current_pa"

* below
let high = vdd
let low = other
meas tran b_in_rise when v(in_below)=low/2 rise=1
meas tran b_in_fall when v(in_below)=low/2 fall=1
meas tran b_out_rise when v(out_below)=high/2 rise=1
meas tran b_out_fall when v(out_below)=high/2 fall=1
meas tran b_outb_rise when v(outb_below)=high/2 rise=1
meas tran b_outb_fall when v(outb_below)=high/2 fall=1
meas tran b_out_high min v(out_below) from=25u to=30u
meas tran b_out_low max v(out_below) from=45u to=50u
meas tran b_outb_high min v(outb_below) from=45u to=50u
meas tran b_outb_low max v(outb_below) from=25u to=30u
let full = b_out_high gt 0.98*high & b_outb_high gt 0.98*high & b_out_low lt 0.02*high & b_outb_low lt 0.02*high
let delays = vector(4)
let delays[0] = b_out_rise - b_in_rise
let delays[1] = b_outb_fall - b_in_rise
let delays[2] = b_out_fall - b_in_fall
let delays[3] = b_outb_rise - b_in_fall
let delay_ns = 1e9*vecmax(delays)
if full & vecmin(delays) gt 0
  echo "below_delay_ns = $&delay_ns"
end
meas tran b_high_in_high avg i(vhigh_below) from=25u to=30u
meas tran b_high_in_low avg i(vhigh_below) from=45u to=50u
meas tran b_low_in_high avg i(vlow_below) from=25u to=30u
meas tran b_low_in_low avg i(vlow_below) from=45u to=50u
let current_pa = -1e12*b_high_in_high
echo "below_vddh_in_high_pa = $&current_pa"
let current_pa = -1e12*b_high_in_low
echo "below_vddh_in_low_pa = $&current_pa"
let current_pa = -1e12*b_low_in_high
echo "below_vddl_in_high_pa = $&current_pa"
let current_pa = -1e12*b_low_in_low
echo "below_vddl_in_low_pa = $&current_pa"
.endc

.end
