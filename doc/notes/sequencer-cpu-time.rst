Sequencer CPU time at transistor level
======================================

The sequencer is synthesised to 122 sg13g2 standard cells (18 flip-flops, one clock gate), which the kit's standard-cell SPICE expands to 1,188 lv MOS devices and 4,249 circuit equations. benches/seqtran.sp simulates that netlist (build/rtl/seq_cells.sp, made by ``make rtl``) with a 1 MHz clock through 1 kohm with 5 ns edges, PD falling at 5 us and ALIVE rising at 10 us, every code at 16, and CLAMP and BOOST each loading a level shifter. It prints clamp_us, boost_us and ready_us from ALIVE. The deck reaches the netlist as $ROOT/build/rtl/seq_cells.sp, which signoff expands. Scratch runs replace $ROOT by hand.

Every device is evaluated at every time point whether it switches or not, so the cost follows the time points that the clock edges force, about 120 to 180 a cycle, at about 10 ms a Newton iteration. The clock gate stops the counter after READY, but the synchroniser and the gate itself stay clocked.

Runs
----

Runs at tt, one ngspice thread, in a scratch folder with the kit's .spiceinit. The project's options are gear and reltol 1e-4.

=====================================  ==============  ============  =====================================
Options                                Simulated       CPU time      Outcome
=====================================  ==============  ============  =====================================
project, tran 10n (step limit 10 ns)   1 us            14.6 s        5.6 s of it parsing and expansion
project, tran 10n                      12.8 us         118 s         timestep too small at node clk
project, step limit 20 ns              16 us           139 s         complete
project, step limit 20 ns              14.8 us         126 s         timestep too small at node clk (400 us run)
project, tran 50n                      11.3 us         71 s          timestep too small at node clk
project, itl4 = 100                    14.8 us         130 s         timestep too small at node clk
project, rshunt = 1e12                 12.8 us         95 s          timestep too small at node clk
project, gmin = 1e-10, itl4 = 50       18.8 us         154 s         timestep too small at node clk (400 us run)
project and KLU                        20 us           196 s         complete
trapezoidal, reltol 1e-3               20 us           110 s         complete
=====================================  ==============  ============  =====================================

Neither the 400 us run nor a ready_us figure was obtained, because every run with the project's options stopped within the first ten counted cycles. The sequence itself was checked in Icarus on the RTL and on the synthesised netlist with the kit's Verilog models, where READY rises 281.3 to 281.8 cycles after ALIVE at code 16 (N_READY plus two synchroniser cycles, less the phase of ALIVE) and 4481.8 cycles at code 1.

Estimate
--------

With the project's options the counting phase costs about 8 s of CPU a simulated microsecond, so the 400 us run would take about 55 minutes and a 1.3 ms run of the sequencer alone about 3 hours at tt. Slow_cold will not be cheaper. The ramp bench adds the analog blocks to the same time points, so the whole macro for 1.3 ms is several times that, far beyond the 20 minutes that a bench is allowed. The transistor-level sequencer cannot run inside the ramp and wake benches as they stand.

Timestep failure
----------------

Every failure is at a clock edge a few cycles after the counter starts, with Newton iterations failing at the last point (1,212 iterations) rather than a truncation error. Changes of the step limit, itl4, rshunt and gmin only move it by a few cycles, while KLU or the trapezoidal method with reltol 1e-3 ran the 20 us that were tried. The cause is not yet found. The kit's lv MOS subcircuits instantiate PSP with ngcon = 2, so every gate on the clock net has an internal gate node, which is the first suspect.

Whole macro
-----------

The whole macro with the transistor-level sequencer was run at tt from the wake bench's netlist (plain
ngspice, one thread, trapezoidal rule, reltol 1e-3). The first 10 us, with the sequencer held in reset, took
about 150 s, and the counting phase ran at about 22 s of CPU a simulated microsecond. The 440 us wake record
would take about 2.7 hours a corner, and the 1.3 ms ramp about 8 hours, against a CI budget of two hours for
everything.

The whole-macro benches (wake, pd, iq and ramp) therefore run the sequencer as its synthesised gate netlist,
the same Yosys output that ``rtl/spice_netlist.py`` turns into SPICE, compiled by Icarus with the kit's cell
models and joined to the analog netlist through XSPICE bridges and d_cosim (``build/rtl/seq_cosim.sp``). The
bridges drive each output through 5 kohm, the drive of a size-1 cell. The transistor-level netlist stays in
``benches/seqtran.sp``, and a whole-macro run with it remains open in ``signoff/pending``.

With the gate-level sequencer the whole macro was still slow, and the cost was traced in scratch runs of
the wake netlist at tt for its first 40 us, one ngspice thread each.

==========================================  =======  ==========  ==========  ========
Options                                     rx MOS   Accepted    Newton      CPU
                                                     points      iterations
==========================================  =======  ==========  ==========  ========
trapezoidal, reltol 1e-6, Sparse 1.3        65       10,116      25,843      824 s
the same with KLU and trtol 7               65       6,175       17,034      527 s
gear, reltol 1e-4, KLU, trtol 7             65       2,469       8,572       285 s
the same, boost group as m=15 kit devices   23       2,440       7,448       134 s
the same with the clock held low            23       308         3,284       55 s
==========================================  =======  ==========  ==========  ========

Three causes stand out. XSPICE lowers the truncation tolerance trtol from 7 to 1 for the whole circuit
as soon as one bridge is present, which the decks undo with ``set xtrtol=7``. ngspice used Sparse 1.3
for the 11,000 equations until ``.option klu`` was given. The tightened tolerances that earlier
time-step stalls had forced cost a factor of two to three in time points. Once these are removed, about
90% of the load time goes to device evaluation, so the number of MOS devices counts directly. The 15 boost
units, their cascodes and the 15 pixel copies of each receiver act only as groups, so each group is one
kit device with m=15 (``cells/rx.sp``), which cut the macro from about 3,200 to 1,700 MOS devices.

The clock edges remain the largest cost. Each pulse corner is a breakpoint after which the step restarts
near 15 ps and doubles back to the 500 ns limit, so every edge costs about 25 accepted points whether or
not anything but the clock node moves. A bare clock source with its 1 kohm and 100 fF takes 2,090 points
for the same 40 us. Smooth (tanh) edges without breakpoints took more points, because the steps then
overran the edges and were rejected. At about 40 ms a point for the whole macro, the clock costs about
2 s of CPU a simulated microsecond.

Ramp bench
----------

The ramp bench (``benches/ramp.sp``) runs the whole macro for 1.4 ms with gear, reltol 1e-5, KLU and
trtol 7, and starts the clock at 500 us, where VDDD reaches the sequencer's input threshold. Run through
``signoff sim`` at slow_cold, with seven other runs sharing the eight cores, it took 2,682 s of analysis
time, and 2,739 s at tt. That is about 45 minutes a corner, against the 20 minutes that the plan allowed
and the 30 minutes that CI aims at for the whole run, so the bench is given 75 minutes and sets the length
of CI. These runs were made with the cascoded boost units that ``doc/notes/boost-release.rst`` describes.

Digital clock
-------------

The analog pulse clock was the last large cost. Every corner of a PULSE source is a breakpoint, so each
edge restarted the time step whether or not anything read the clock. The co-simulation wrapper
(``rtl/seq_cosim.sp.in``) now makes the 1 MHz clock itself, as a d_osc source gated by a d_and with VDD
above the inputs' threshold, so it starts on a supply ramp as a clock buffer on VDDD would. The CLK pin of
the macro is read by nothing in that model, and the whole-macro benches hold it low through 1 kohm with no
source. This is the one exception to the rule that inputs enter through 1 kohm with 5 ns edges, and
``benches/seqtran.sp`` keeps the transistor-level sequencer with its analog clock.

The same benches now start from the zero state with ``uic``. Wake and iq ramp both supplies from 0 in
10 us with PD high and drop PD 20 us later, pd ramps them with PD high throughout, and ramp keeps its 1 ms
ramp with PD low, so no bench needs an operating point of the power-down state.

Runs through ``signoff sim``, one ngspice thread each, with up to eight runs sharing the eight cores. The
analog clock figures are the CI runs of revision 25b3db5.

=====================  =================================  ======================================
Bench and corner       analog clock, DC start             d_osc clock, zero-state start
=====================  =================================  ======================================
wake, tt               49,101 points, about 27 min        6,769 points, 266 s
wake, slow_cold        no operating point                 6,669 points, 270 s
wake, fast_hot         about 30 min                       11,301 points, 523 s
ramp, tt               about 63 min                       14,724 points, 455 s
ramp, slow_cold        about 63 min                       407 s
iq, tt                 about 19 min                       4,532 points, 161 s
=====================  =================================  ======================================

The sequence keeps its timing. In a scratch deck of the wrapper alone with ALIVE rising at 35 us, CLAMP
fell at 137.0 us, BOOST at 197.0 us and READY rose at 317.0 us, which is N_CLAMP, N_BOOST and N_READY
cycles after the two synchroniser cycles.

Step cap of the wake bench
--------------------------

On the cells with the rebuilt trigger, the reworked receiver and RISING, the wake bench with its 100 ns
step cap stopped at two corners. At slow_cold the step shrank to nothing at 336.6 us, while START reset the
trigger. At fast_hot Icarus reported a time reversal at 192 us, the clock edge on which BOOST fell, because
ngspice rejected an analog step after the co-simulation had already advanced to it, and the shim cannot
step back. Slower bridge edges (5 ns) did not remove the reversal. A 50 ns cap ran both corners, at about
700 s of simulator time a corner for a 520 us record with eight runs sharing the cores, and the wake
record is now 660 us long so that its last 100 us come after the replica delay's disturbance of the
columns has died away.
