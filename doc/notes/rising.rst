Supply-rise detector
====================

Design
------

RISING (``cells/rising.sp``) tells the sequencer that VDDA is still rising, so that the count
waits one step short of N_CLAMP and the taps stay clamped until the supply has stopped. VDDA
drives a 1.5 pF cap_cmim (xcrise) into the node rise, which is the bottom of a stacked NMOS diode
carrying a standing bias of 28 units. A copy of the stack sinks from the node cmp, which 29 units
source. While VDDA rises at a slope S, the diode carries 28 units plus C·S, so cmp falls and
RISING is high once C·S exceeds one unit. When the ramp ends, rise discharges through the diode
itself with a time constant near C·n·U_T/(28 units), cmp is pulled up by the spare unit, and RISING
falls.

The stack exists because the lv NMOS moves by about 5% per 100 mV of V_DS even at L = 20 um (a DC
sweep of a 2/20 um device at tt and slow_cold). The top devices (xmrdt, xmrct) give the copy
exactly the diode's V_DS and keep its large drain off cmp. Each PMOS group has a switch whose gate
is READY, and while READY is low that switch is also the group's cascode, so both groups see the
same V_SD and cmp is loaded only by small drains. RISING is the NOR of cmp and READY.

====== ========== ==========================================================================
Port   Domain     Function
====== ========== ==========================================================================
VDD    VDDA_SW    supply of the bias, comparator and gate
VSS    ground
VDDA   VDDA       sensed supply, through xcrise only
PD     VDDD       holds rise at VSS through a two-device stack
PB     analog     unit bias from the reference
READY  VDDA_SW    READY shifted into the analog domain, switches the bias off, forces RISING low
RISING VDDA_SW    high while VDDA rises faster than one unit per C
====== ========== ==========================================================================

The threshold slope is one unit over C, from the unit currents that the start testbench prints
and the cap_cmim corner spread: 0.41 mV/us at tt, 0.28 mV/us at slow_cold and 0.64 mV/us at
fast_hot. A 1 ms ramp rises at 1.08 to 1.32 mV/us, 1.7 times the highest threshold.

The bias is drawn only before READY. At tt the start testbench gives 136.3 nA for reference and
start-up at 395 us, with READY low, and 100.5 nA after READY, so the 57 units of RISING cost
35.8 nA during the start-up and nothing afterwards.

Results
-------

``signoff sim signoff/silretinabias.toml rising --corner C``, on the schematic, both supplies
ramped from 0 to VDD in 1 ms with PD and READY low. rising_fall_us is taken at half of VDDA_SW on
the cell's output, shifted_fall_us at half of VDDD on the output of its level shifter. Commit
f0d5b8a, on the schematic.

======================== =============== ===============
Corner                   rising_fall_us  shifted_fall_us
======================== =============== ===============
tt                       11.90           11.81
slow_cold                14.79           14.96
fast_hot                 4.86            4.76
fast_hot at 1.08 V       3.44            3.40
======================== =============== ===============

Each run takes 15 to 20 s of CPU. The slow_cold figure lies close to the 15 us bound. A scratch copy with 32 units against 33
fell about 1.5 us sooner at slow_cold, at the price of the offset margin below.

Slower ramps
------------

Scratch copies of the rising testbench with 3 ms and 10 ms ramps ran at tt and slow_cold (3 ms)
and at tt (10 ms). A 3 ms ramp rises at 0.36 to 0.44 mV/us, near the threshold. At tt RISING fell
at 1.46 ms, with VDDA at 0.58 V, and stayed low to the end of the ramp. At slow_cold it was high
until 2.43 ms and fell with VDDA at 0.88 V, 0.57 ms before the ramp ended. A 10 ms ramp at tt set
RISING only below 0.52 V of VDDA, where the logic does not yet run, and ALIVE rose at 4.60 ms, so
the count would end long before the supply is up. Ramps slower than about 1.5 ms therefore need PD
held high until the supply is up, as the datasheet states.

Offset
------

The detection margin is one unit out of 28, which is n·U_T·ln(29/28), about 1.2 mV at the diode.
The diode and its copy have 22.5 um² each, so σ(ΔV_T) is about 1.2 mV from the kit's A_VT, and
the 57 separate PMOS units add about 0.2 units. The static offset therefore has a sigma near one
unit. On a die whose copy runs more than one unit high, RISING stays high with a steady supply and
the count never passes N_CLAMP. The 30-seed run of the start testbench confirms it: on 5 of 30
dies RISING rose on the wake and stayed high until READY was forced at 400 us
(doc/notes/start-bench.rst). No seeded run of the rising testbench was made. The margin cannot be bought with area alone, because
the signal at the threshold is about S·τ (near 2 to 3 mV for a 15 us fall), and gate area on rise
lengthens τ. Offset cancellation would remove the risk.

The sequencer bounds the wait instead. While RISING holds the count short of N_CLAMP, a second
counter runs, and after N_HOLD = 1,023 cycles the count goes on whatever RISING says. A 1 ms ramp
needs about half of that, since ALIVE comes only once VDDA is near half its final value. On a die
whose detector is held high by its offset the taps then settle about 1 ms late, so settle_wake is
missed there but READY still follows the settling. An Icarus run of seq.sv with RISING stuck high
released the clamp 1,124.5 us after ALIVE (101.5 + 1,023 cycles), with a 300 us RISING pulse 352 us
after it, and with RISING low 101 us after it. Offset cancellation stays open in signoff/pending.

Design failures
---------------

Unit sources without cascodes into a plain mirror
   The copy ran at 0.26 to 0.29 V of V_DS against 0.13 to 0.19 V on the diode, and the 16 and 17
   unit groups at different V_SD. The copy then carried more than 17/16 of the diode and RISING
   never fell. The stacked diode and the switch cascodes fixed both.

Large diode pair
   With a 3/30 um diode and copy the node had about 4.7 pF and rise relaxed with a 16 us time
   constant, so RISING fell 30 us or more after the ramp. The pair is now 1.5/15 um at 28 units.

Second gain stage on cmp
   A long NMOS stage at the diode's density put about 35 fF on cmp, and cmp took 20 us to reach
   it. The NOR now takes cmp directly, with a 0.6/0.15 um NMOS and a weak PMOS pair.

Hysteresis unit
   A unit added to cmp while RISING was low raised the threshold to two units. At fast_hot the
   1 ms ramp gives only about two units through 1.35 pF, and RISING never rose. It was removed.

Hold to LA
   The hold of rise had its source on LA, as the start-up's other resets do. With the bias off
   after READY rise sits below LA, and the hold drew a few nA out of the reference at fast_hot
   (vr_ut 0.6759, unit current 840 pA against 866). A stack of two 0.15/2 um devices to VSS still
   took about one unit from the diode at fast_hot, and RISING never rose on the ramp. The stack is
   now two 0.15/10 um devices.

Planted fault
-------------

``tests/faults/rising_cap_open.patch`` leaves the VDDA side of xcrise unconnected. RISING then
stays low through the ramp and rising_fall_us is not printed, so rising_fall fails at tt and
fast_hot. At slow_cold the faulty copy stopped with "timestep too small" at node pd at 916 us,
where ALIVE trips on the ramp, which also fails the row. The fault-free testbench ran at every
corner with the 1 us step cap and the 500 fF PD wire.
