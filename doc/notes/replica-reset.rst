Replica reset and trip levels
=============================

The replica delay is C_D times the swing over the X tap current, so every error in the level that VC starts
from, or in the level at which the trigger trips, goes straight into the delay. The runs below are scratch
transients at tt of swing, rdly and cist with the committed ref, startup and header and a 1 nA bench tap
(ngspice, one thread).

Reset from a local copy of the top diode
----------------------------------------

The first cut reset VC with a START-enabled PMOS diode at the top diode's density, fed by an NMOS mirror of
16 units inside rdly, and tripped against a sense device mirrored from four units. VC settled 13 mV below
VTOP (0.956 V against 0.969 V). The reset mirror's 4 um long sinks sat at 0.95 V of drain voltage against
0.2 V on their diode, so drain-induced barrier lowering raised the reset current by about 1.45 times. That
offset is close to constant in millivolts while the swing is proportional to absolute temperature, so it
would have bent the delay's temperature compensation by 2 to 3%.

Fix: VC is switched onto the exported VTOP itself, and cist compares VC with the exported VBOT through a
matched pair of PMOS stacks with an NMOS mirror load. The top branch of swing runs at 20 nA so that it
recharges C_D within the 10 us START pulse. The trip then sat within 1 mV of VBOT.

Power-up above VTOP
-------------------

C_D is tied to VDDA_SW, so the rail step at PD falling kicked VC to 1.41 V, above the rail. The 20 nA top
branch pulls VC down by only 17 mV/us, and the first START after READY left VC near 1.1 V. CLAMP now also
joins VC to VTOP, and the 100 us clamp phase is long enough to bring it down.

Charge from the steering switches
---------------------------------

With the sink steered to a dummy during START, the first delay came out 4.2 mV short of the swing. The sink
node had been parked at the rail, and its charge landed on C_D when START fell. The sink now stays on VC
through the reset, where its 1 nA loads VTOP by a twentieth of the top branch. That ratio is fixed by the
mirrors, so the centring of C_D absorbs it. Only the STOP switch steers the sink, once the delay has ended.
Two delays from different start states then agreed within 0.6%.

Early trip at fast_hot
----------------------

The delay bench at fast_hot gives 52.1 us against about 72 us expected from the corner's R_ref C_D and
n_p U_T (``signoff sim signoff/silretinabias.toml delay --corner fast_hot``, schematic). A transient of the
same deck shows the trigger's output rising while VC is still 16 mV above VBOT, then falling back, and VC
discharging on, so the bench reads the first, early edge. The gain device of cist (0.15/4 um, gate on the
sense node) leaks about a third of its 2.5 nA load at V_GS = 0 at fast_hot, so it pulls the gain node down
once the sense node reaches about 40 mV. At that point the reference sink is still in triode and the
sense current is only three quarters of the reference, which is where the trip falls. The latch unit then
cannot hold the output, because the pair has not yet crossed. The trigger now compares the sense node with the
reference diode's node through a PMOS pair, so the sink copies the diode at its own V_DS and no NMOS
threshold sets the trip (doc/notes/replica-trigger.rst).
