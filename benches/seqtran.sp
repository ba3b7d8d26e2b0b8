Sequencer at transistor level from its synthesised netlist, READY time after ALIVE

* the netlist is made by make rtl
.include $ROOT/build/rtl/seq_cells.sp

.param vddd=1.2 code=16 tstop=400u
.csparam tstop={tstop}
.csparam vlogic={vddd}

* supplies
vddd vddd 0 {vddd}
vdda vdda 0 {vdd}

* clock at 1 MHz, pd falls at 5 us, alive rises at 10 us, the supply has stopped rising
vclk clk_src 0 pulse(0 {vddd} 0.3u 5n 5n 495n 1u)
vpd pd_src 0 pwl(0 {vddd} 5u {vddd} 5.005u 0)
valive alive_src 0 pwl(0 0 10u 0 10.005u {vddd})
rclk clk_src clk 1k
rpd pd_src pd 1k
ralive alive_src alive 1k
rrising 0 rising 1k

* codes, bit i of code on every channel
vbit0 bit0_src 0 {vddd*(floor(code/1)-2*floor(code/2))}
vbit1 bit1_src 0 {vddd*(floor(code/2)-2*floor(code/4))}
vbit2 bit2_src 0 {vddd*(floor(code/4)-2*floor(code/8))}
vbit3 bit3_src 0 {vddd*(floor(code/8)-2*floor(code/16))}
vbit4 bit4_src 0 {vddd*(floor(code/16)-2*floor(code/32))}
rx0 bit0_src x0 1k
rx1 bit1_src x1 1k
rx2 bit2_src x2 1k
rx3 bit3_src x3 1k
rx4 bit4_src x4 1k
ry0 bit0_src y0 1k
ry1 bit1_src y1 1k
ry2 bit2_src y2 1k
ry3 bit3_src y3 1k
ry4 bit4_src y4 1k
rpw0 bit0_src pw0 1k
rpw1 bit1_src pw1 1k
rpw2 bit2_src pw2 1k
rpw3 bit3_src pw3 1k
rpw4 bit4_src pw4 1k
rhys0 bit0_src hys0 1k
rhys1 bit1_src hys1 1k
rhys2 bit2_src hys2 1k
rhys3 bit3_src hys3 1k
rhys4 bit4_src hys4 1k

xseq clk pd alive rising x0 x1 x2 x3 x4 y0 y1 y2 y3 y4 pw0 pw1 pw2 pw3 pw4 hys0 hys1 hys2 hys3 hys4
+ clamp boost ready vddd 0 seq

* clamp and boost drive their level shifters, ready a pad wire
xshift_clamp clamp clamp_a clampb_a vdda vddd 0 lshift
xshift_boost boost boost_a boostb_a vdda vddd 0 lshift
cwire_clk clk 0 20f
cwire_clamp clamp 0 20f
cwire_boost boost 0 20f
cwire_ready ready 0 50f

.control
set num_threads=1
save clk alive clamp boost ready
tran 10n $&tstop 0 20n
let half = vlogic/2
let t_alive = 0
let t_clamp = 0
let t_boost = 0
let t_ready = 0
meas tran t_alive when v(alive)=half rise=1
meas tran t_clamp when v(clamp)=half fall=1
meas tran t_boost when v(boost)=half fall=1
meas tran t_ready when v(ready)=half rise=1
if t_clamp > t_alive
  let clamp_us = (t_clamp - t_alive)*1e6
  echo "clamp_us = $&clamp_us"
end
if t_boost > t_alive
  let boost_us = (t_boost - t_alive)*1e6
  echo "boost_us = $&boost_us"
end
if t_ready > t_alive
  let ready_us = (t_ready - t_alive)*1e6
  echo "ready_us = $&ready_us"
end
.endc

.end
