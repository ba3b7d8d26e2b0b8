Settling at code 1
==================

Every node of a channel is charged by a current proportional to its code, so code 1 settles about sixteen
times slower than code 16. The sequencer follows this by advancing its count once every 16 cycles when
the smallest nonzero code is 1, which puts READY at about 4,480 cycles after the reset release. ``make
code1`` runs the whole macro with every channel at code 1 at slow_cold (``benches/code1.sp`` through
``benches/extra.toml``, outside CI) from the zero state, PD falling at 30 us, for 7 ms.

Run at revision 330f4dc (schematic, the receiver before its boost rework), 1,844 s of simulator time:

=================================================== ==============
Figure                                              value
=================================================== ==============
column current at 7 ms                              6.62 nA
last entry into 5% of the 7 ms value, after PD      4,156 us
READY after PD                                      4,589 us
READY against that settling                         +433 us
movement over the last 1.6 ms of the record         0.63%
=================================================== ==============

READY rose after the columns had entered their 5% band, but the record end still moved by 0.63% over
the 1.6 ms window that code 1 asks for (0.5% is the bound), so ``benches/measure.py`` printed no
settling figure and the run does not prove its final value. The columns followed the boost release as at
code 16, landing 29% low at 3 ms and creeping back. A longer record after the receiver's boost rework is
the next run.
