Cells and their ports
=====================

Every block is one hand-written SPICE subcircuit in ``cells/``. Analog cells
run from the switched rail (``VDD`` in the cell is VDDA_SW at the top level),
except ``header`` and ``lshift``. Control inputs of analog cells are VDDA-level
signals from ``lshift``, each with its complement where the cell needs one.

Current units
-------------

The PMOS current unit is shared by every PMOS mirror that copies the
reference, so that the mirror ratios, and with them alpha, are set by device
counts alone.

=========== ============================================ =====================
Device      Instance                                     Role
=========== ============================================ =====================
mirror      ``sg13_lv_pmos w=1.25u l=4u``, gate PB       5 um2, weak inversion
cascode     ``sg13_lv_pmos w=1.25u l=1u``, gate PC       drain of the mirror
=========== ============================================ =====================

One unit carries I_U = 625 pA at tt, 27 C. The diode leg of the reference is 52
such units (32.5 nA), and the R_ref leg carries twice that at half the density.

Port order
----------

============ ==================================================================
Cell         Ports
============ ==================================================================
header       VDDA VDDSW PD
ref          VDD VSS PD PDB PB PC LA LB
startup      VDD VSS PD PDB PB PC LA ALIVE
dac5         VDD VSS PB PC B0 B1 B2 B3 B4 BB0 BB1 BB2 BB3 BB4 PD OUT
dist         VDD VSS IN PB PC PD L0 L1 L2 L3 L4 L5 L6 L7 LR
rx           VDD VSS LINE PB PC CLAMP CLAMPB BOOST BOOSTB PD TAP
swing        VDD VSS PB PC VTOP VBOT
rdly         VDD VSS TAP VTOP STARTB CLAMPB STOP STOPB VC
cist         VDD VSS VC VBOT PB PC HYS OUT OUTB
lshift       IN OUT OUTB VDDH VDDL VSS
============ ==================================================================

============ ==================================================================
Net          Meaning
============ ==================================================================
PD, PDB      power-down, high while off, VDDA level
PB, PC       PMOS unit mirror and cascode gates from ``ref``
LA, LB       the reference loop, joined by the parent; the stability bench breaks it there
ALIVE        high once the reference runs with headroom, VDDA level
B4..B0       DAC code bits, high for a set bit, BBn the complement
OUT          DAC output, sources 625 pA a code step into ``dist``
IN           ``dist`` input diode, takes twice the line current
L0..L7, LR   ``dist`` outputs, each sinks half the input current; LR feeds the replica column
LINE         ``rx`` input, the current that ``dist`` sinks
TAP          ``rx`` output, sources a fifth of LINE into its column diode
CLAMP        taps off while high
BOOST        column precharge while high
VTOP, VBOT   the swing, PMOS diodes with sources on VDDA_SW at density ratio 16
STARTB       low while the replica is reset onto VTOP, the delay starts on its rising edge
STOP         high once the replica delay has ended, parks the pixel sink on VTOP
VC           the replica pixel capacitor node
HYS          the HYS channel's replica tap, the Schmitt trigger's hysteresis current
OUT, OUTB    ``cist`` output, high when the delay ends
============ ==================================================================

Current chain at tt and code 16
-------------------------------

=================== ============ ==================================================
Node                Current      Set by
=================== ============ ==================================================
R_ref leg           65 nA        delta V_SG of the PMOS pair at density ratio 2 over R_ref
DAC unit            625 pA       one PMOS unit, 1/52 of the diode leg
DAC output          10 nA        16 units
line                5 nA         ``dist`` output at half its input
tap                 1 nA         ``rx`` 5:1
=================== ============ ==================================================
