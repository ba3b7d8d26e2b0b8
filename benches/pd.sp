whole macro held in power-down

* the sequencer runs as its synthesised gate netlist in Icarus (make rtl), see doc/notes/sequencer-cpu-time.rst
.include $ROOT/build/rtl/seq_cosim.sp
.include $ROOT/cells/silretinabias.sp

* KLU, and the default truncation tolerance that XSPICE would lower to 1 for the bridges
.option klu

* supplies and inputs through 1 kohm with 5 ns edges and 100 fF of wire
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd_src 0 {vddd}
rpd pd_src pd 1k
cwire_pd pd 0 100f
vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
cwire_clk clk 0 100f
vstart start_src 0 pwl(0 0 310u 0 310.005u {vddd} 320u {vddd} 320.005u 0)
rstart start_src start 1k
cwire_start start 0 100f

.include $ROOT/benches/include/macro.sp

.control
set num_threads=1
set xtrtol=7
save i(vdda) i(vddd) i(vpd)
tran 200n 40u
meas tran ia avg i(vdda) from=20u to=40u
meas tran id avg i(vddd) from=20u to=40u
meas tran ip avg i(vpd) from=20u to=40u
let vdda_na = -ia*1e9
let vddd_na = -id*1e9
echo "vdda_na = $&vdda_na"
echo "vddd_na = $&vddd_na"

* the gate current of the cells' nmos clamps, drawn from the PD driver
let pd_pin_na = -ip*1e9
echo "pd_pin_na = $&pd_pin_na"
rusage time
.endc
.end
