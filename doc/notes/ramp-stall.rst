Ramp bench time-step stalls
===========================

Failure
-------

In the CI run of the previous revision the ramp bench (``benches/ramp.sp``) stopped with "timestep too
small" at tt (462.77 us) and at slow_cold (1010.29 us), with the step cut down to 6.25e-19 s. Each cut
was preceded by warnings from the reference's rsil and rhigh (r3_cmc) that V(i1,c) exceeds vmax, which
the model sets at 9.9e9 V, and by a singular matrix at xdut.xrx_h1.x (tt) or at the internal node of
xdut.xref.xrsil (slow_cold). The Newton iterates had diverged, and the named nodes are only where the
first zero pivot appeared. A scratch copy of the tt deck through ``signoff sim`` stopped at exactly the
same time point, so the stall is deterministic.

Cause
-----

Both stalls fall where a latch snaps while the step is long.

At tt the cist output (DLY) falls through mid-rail with VDDA near 0.555 V. In the run with the fix
below, the DLY_OUT level shifter then flips between 463.1 and 463.6 us, and DLY_OUT overshoots to
0.60 V, 45 mV above its rail, before it falls. The last accepted steps before the stall were 500 ns
long, the deck's step limit.

At slow_cold the start-up's kickb regenerates through xmkl and the kick inverter, 10 us after the ramp
has ended. It rises from 0.42 V at 1010.3 us to 1.07 V at 1010.65 us. The failing step followed a
143 ns step after the clock's falling edge at 1010.005 us and was about 290 ns long.

A step across such an edge starts Newton far from the solution. The kit's PSP and r3_cmc devices are
OSDI models, which ngspice evaluates at the last Newton iterate, without the predicted voltages that
built-in devices take after a rejected step. Every shorter retry repeated the 9.9e9 V warnings, so the
retries started from the diverged point rather than from the last accepted one, and once the first
attempt had diverged the transient could not recover.

Fix
---

The ramp bench caps the step at 100 ns (``tran 500n 1.4m 0 100n``), which is tighter than before, and
keeps gear, reltol 1e-5 and KLU. No cell was changed.

A scratch copy of the tt deck, stopped at 470 us, then ran through the shifter's flip with 31
points across it. Its analysis time to 470 us was 209 s, against 56 s to the stall without the cap,
because the first 500 us had run at the 500 ns limit. Once the clock runs, its edges set the step, so
the cap adds only a few points a cycle. A scratch copy of the deck at slow_cold with extra saved nodes
ran to 1.4 ms in 3,572 s and gave the kick timing above.

Results
-------

``signoff sim signoff/silretinabias.toml ramp --corner C``, one run a corner, on the schematic, each
ngspice run on one thread with other runs sharing the machine.

=========  ==========  ===============  ===============  ==============
Corner     settle_us   ready_margin_us  READY            analysis time
=========  ==========  ===============  ===============  ==============
tt         70.5        -115.0           955.5 us         3,657 s
slow_cold  no figure   no figure        1,298.5 us       3,332 s
fast_hot   28          -246.5           781.5 us         3,491 s
=========  ==========  ===============  ===============  ==============

The fast_hot run, which had not stalled before, gives the same figures as the previous revision's CI
run without the cap, with 91,078 time points against 81,395 and 3,491 s of analysis time against 3,182 s. The slow_cold run and the
scratch copy with extra saved nodes wrote identical records.

At tt the column currents peak at 141 nA as the ramp ends and fall back to 128.7 nA at 1.4 ms.

At slow_cold the record ends before the columns have settled. ALIVE rises at 1017.1 us, CLAMP falls at
1118.6 us, BOOST at 1179.6 us and READY at 1298.5 us. The column currents are 93.8 nA at 1.3 ms and
99.7 nA at 1.4 ms, and they move by 5.91% over the last 100 us, so the post step gives no figure.
Because they still rise at the end, they are more than 5% below their final value at 1.3 ms, so the
settling is longer than 300 us there whatever the final value. A flat record end needs about 200 us more
of simulation, about 12 minutes more at slow_cold, which brings the run close to the bench's 75 minutes
when CI shares the machine.

READY before settling
---------------------

At tt and fast_hot READY rises before the ramp ends. READY follows ALIVE by about 281.5 cycles (ALIVE
at 1,017.1 us and READY at 1,298.5 us at slow_cold), and ALIVE rises while the supply is still low, at
about 674 us at tt and before the clock starts at 500 us at fast_hot. READY therefore rises at 955.5 us
at tt and at 781.5 us at fast_hot, with VDDA at 78% of its final value, while the column
currents still follow the rising supply. The level detector in ``cells/startup.sp`` trips once V_R has
reached about 80% of its value, which happens well below the final supply, so the count is not held
until the supply has finished rising. This is a matter for the start-up and the sequencer and was not
changed.

Stall at tt with R_ref at 90% rsil
----------------------------------

In the CI run of revision d0a5392 the ramp bench stopped again at tt, at 625.25 us with VDDA near 0.75 V,
after the same vmax warnings of the reference's rsil and rhigh, while slow_cold and fast_hot ran. A scratch
copy with gear's order held at 2 stopped at the same time point. With the step capped at 70 ns the tt run
went through and gave settle_us 74.19 and ready_margin_us 119.81 in 932 s of analysis time, and with a
50 ns cap the same figures in 1,262 s. The bench now caps the step at 70 ns. At that cap slow_cold gave
settle_us 75.01 and ready_margin_us 120.00, and fast_hot 68.18 and 119.82, the figures of the 100 ns runs
of the CI (``signoff sim`` at the cells of d0a5392, schematic).
