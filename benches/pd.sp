whole macro held in power-down

* the sequencer runs as its synthesised gate netlist in Icarus (make rtl), see doc/notes/sequencer-cpu-time.rst
.include $ROOT/build/rtl/seq_cosim.sp
.include $ROOT/cells/silretinabias.sp

* KLU, and the default truncation tolerance that XSPICE would lower to 1 for the bridges
.option klu

* zero-state start with PD high throughout, so no operating point of the power-down state is needed
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

* inputs through 1 kohm and 100 fF of wire
vpd pd_src 0 pwl(0 0 10u {vddd})
rpd pd_src pd 1k
cwire_pd pd 0 100f
rstart 0 start 1k
cwire_start start 0 100f

* the sequencer's 1 MHz clock is a digital source inside its wrapper, so CLK is only held low here
rclk 0 clk 1k
cwire_clk clk 0 100f

* code 16 on every channel
.param code=16
.include $ROOT/benches/include/macro.sp

.control
set num_threads=1
set xtrtol=7
save i(vdda) i(vddd) i(vpd)
tran 200n 60u uic
meas tran ia avg i(vdda) from=40u to=60u
meas tran id avg i(vddd) from=40u to=60u
meas tran ip avg i(vpd) from=40u to=60u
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
