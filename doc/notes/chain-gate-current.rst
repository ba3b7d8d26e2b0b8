Gate current in the current chain
=================================

The lv MOS card models gate tunnelling, and at nanoamp currents it is as large as
the signal. An lv NMOS of 0.15/2 um with its gate at 1.2 V over an inverted
channel at 0.13 V draws 149 pA at tt and 752 pA at ff, 70 C (an op of the bare
device). A PMOS whose gate sits at VSS over a channel near 0.3 V draws below
1 pA, and an off PMOS with its gate at VDD draws about 0.7 pA through its
overlap. Every switch that sits on a signal node of the chain is therefore a
PMOS whose gate is low while it conducts, or is kept small.

DAC steering switches
---------------------

The first cut steered each bit to OUT through an NMOS with its gate on the code
bit. At tt the tap at code 1 came out at 79 pA against 62.5 pA, and code 16 at
1.025 nA, because the on switches tunnel into OUT (``dnl`` at tt, transient
version of the bench). Both steering switches are now PMOS: the output switch
takes BBn and the dump switch takes Bn, so an on switch has its gate at VSS.
With this change the dc sweep gives 62.5 pA at code 1 and 0.997 nA at code 16
at tt.

Settled codes in the DNL bench
------------------------------

A transient that stepped the codes from 31 down to 0 did not give settled tap
currents. The column node of a 62.5 pA tap settles in milliseconds, and the
15 pixel copies inside ``rx`` draw part of the column charging current ahead of
the tap meter. The tap read 5% high at code 16 (1.038 nA against 0.987 nA at
the operating point), and every code drifted by about 10 pA over the last
quarter of its hold. The bench is now a dc sweep from code 31 down to 0, each
point starting from the one before, with a guard that the unit mirror conducts.
Open cascode drains of the unused lines made the sweep singular and gave
266 pA at code 0, so those lines end on the supply.

Copy switch of the column boost
-------------------------------

This conflict is not resolved in the current cells. The switch that connects
the 15 pixel copies to the tap must meet three limits at once:

* its off leak from the tap is about i0 * W/L, with i0 near 12 nA per square at
  fast_hot, so W/L must be near 1/500 to stay at 2% of a 1 nA tap;
* its gate current while BOOST is high adds to the boost current, at about
  0.35 nA/um2 at tt and 2.9 nA/um2 at ff, 70 C, so the gate area must stay near
  1 um2;
* its channel charge lands on the column when BOOST falls.

At W = 0.15 um a stack of 1/500 square has 11 um2 of gate. The versions tried,
all with ``colsettle`` (settle_us after BOOST falls, pixel current at the record
end) are listed below.

========================================== ============ ============ ============ =========================
Copy switch                                tt           slow_cold    fast_hot     note
========================================== ============ ============ ============ =========================
two of 0.15/40 in series                   not run      221 us       not run      channel charge dip to 39 nA
0.15/5, middle node held at VDD when off   0.26 us      111 us       not run      leaks 0.7 nA into the tap at fast_hot
0.15/5 and 0.15/70                         160 us       no figure    136 us       gate current overshoot, 21x at fast_hot
0.15/5 and 0.15/10 (committed)             37.5 us      125.7 us     95.2 us      pixel current 12% low at fast_hot
========================================== ============ ============ ============ =========================

The committed stack is 1/100 square with 2.25 um2 of gate. Its off leak takes
about 12% of the pixel current at fast_hot (243 nA at the record end against
275 nA with the 1/500 stack), and the column still ends the boost 0.9 to 3 times
above its final current. In ``dnl`` at fast_hot the tap of channel X at code 16
reads 1.099 nA with this stack and 1.362 nA with the 1/500 stack, and code 0
reads -33 pA, so the leak also shifts every low code by about half an LSB. Minimum-length devices tunnel about a twentieth as much
per um2 (0.3 pA for 0.15/0.13 against 105 pA for 0.15/2 at tt), so a long stack
of minimum-length devices is the next candidate.

Code 0 at slow_cold
-------------------

At slow_cold the operating point failed wherever two or more channels sat at
code 0 at once, and the fallbacks of ngspice then ended in the zero-current
state of the reference. A transient of the same state conducts, so the dnl
testbench now takes each channel to code 0 alone (doc/notes/dc-benches.rst).
