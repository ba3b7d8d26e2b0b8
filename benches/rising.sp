rising of the start-up after a 1 ms supply ramp

* both supplies from 0 to vdd in 1 ms, pd and ready low
vdda vdda 0 pwl(0 0 1m {vdd})
vddd vddd 0 pwl(0 0 1m {vddd})
vpdb pdb_src 0 pwl(0 0 1m {vdd})
rpd 0 pd 1k
rpdb pdb_src pdb 1k
rready 0 ready 1k
cwire_pd pd 0 500f

xheader vdda vsw pd header
xref vsw 0 pd pdb pb pc la la ref
xstartup vsw 0 pd pdb pb pc la alive startup
xrising vsw 0 vdda pd pb ready rising rising

* rising drives its shifter into the logic supply
xls_rising rising rising_d rising_db vddd vsw 0 lshift
cwire_rising_d rising_d 0 20f

* the macro's bias wires, a unit copy into 800 megohm and the gates of 150 units
.subckt probe vdd pb pc
xmu du pb vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmc dc pc du vdd sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
rload dc 0 800meg
xload_pb vdd pb vdd vdd sg13_lv_pmos w=1.25u l=4u m=150 as=0.375p ad=0.375p ps=3.1u pd=3.1u
xload_pc vdd pc vdd vdd sg13_lv_pmos w=1.25u l=1u m=150 as=0.375p ad=0.375p ps=3.1u pd=3.1u
.ends probe
xprobe vsw pb pc probe
cwire_pb pb 0 200f
cwire_pc pc 0 200f

.control
set num_threads=1
save vsw vddd rising rising_d
tran 100n 1.06m 0 1u

* rising must be high as the ramp ends, else no fall is printed and the row fails
let rising_frac = v(rising) - 0.5*v(vsw)
let shifted_frac = v(rising_d) - 0.5*v(vddd)
meas tran on_frac find rising_frac at=0.999m
if on_frac > 0
  meas tran shifted_top max shifted_frac from=1m to=1.06m
  meas tran rising_bottom min rising_frac from=1m to=1.06m
  if rising_bottom < 0
    meas tran t_fall when rising_frac=0 fall=last from=0.9m
    let rising_fall_us = (t_fall - 1m)*1e6
    echo "rising_fall_us = $&rising_fall_us"
    meas tran t_shifted when shifted_frac=0 fall=last from=0.9m
    let shifted_fall_us = (t_shifted - 1m)*1e6
    echo "shifted_fall_us = $&shifted_fall_us"
  end
end
.endc
.end
