Centring the delay on the whole macro
=====================================

C_D (cap_cmim, 26.95 x 26.95 um) was centred in the delay bench, where the replica chain runs with its
control signals from ideal sources. With the boost units' cascodes removed (doc/notes/boost-release.rst)
the delay bench gives 100.07 us at tt, but the whole-macro wake bench gives 98.52 us, 1.5% short of its
typical band of 99 to 101 us. The whole-macro columns still creep upward by about 1.5% over the last
100 us of that run, which points to a reference or bias node that has not settled when START falls.

Scaling C_D to 27.15 x 27.15 um, for 100.0 us, was tried. With it the delay, hys, wake and iq benches at tt
all stopped on a time step 14 us after PD fell (node pd in the delay and hys benches, no node named in the
whole-macro benches), in the start-up transient, which the capacitor does not take part in. C_D was
returned to 26.95 um, and main_typical stays open in ``signoff/pending`` at 98.52 us.

The slow settling is the cause to remove first. The stalls are the second problem: they move with any
change of the netlist, so every change of a cell must be followed by a run of each whole-macro bench.
