Drawn core failures
===================

Failures seen while the core was drawn, each with its cause and fix. The checks were
``signoff run signoff/core.toml --only drc,lvs`` and ``signoff extract signoff/core.toml CELL``.

Latch-up ties (DRC LU.a, LU.b)
------------------------------

The first reference had one tap at the left end of each row. The deck reported 70 places where P+ Activ
in the NWell lay more than 20 um from an NWell tie (LU.a) and four where N+ Activ lay more than 20 um
from a substrate tie (LU.b), in the 57 um mirror blocks and along the 40 um NMOS fingers.

Each row now carries its tap turned along its whole length, 1 um wide and 0.4 um above the drain bars,
inside the row's NWell for PMOS. No device is then more than a few um from its tie.

Short spines (DRC M2.d, Pin.f_M2)
---------------------------------

A net with one track had a Metal2 spine only 0.3 um long, below the 0.144 um² minimum area (M2.d), and
its 0.6 um pin rectangle stuck out of the Metal2 (Pin.f_M2). Every spine now reaches 0.4 um past its
end tracks.

Stubs that cannot pass
----------------------

In the start-up the script found no room for a stub: a drain stub rising from one row and a gate stub
falling from the next fell on the same x in the channel between them, and each had only one place to
leave its device. Each gate bar is now contacted at both ends, so a gate has two exits. A channel in
which stubs still collide gets separate tracks for each side, those from below on the lower tracks and
those from above on the upper ones, so that the two sets of stubs never overlap in height.

Wire loads in the schematics (LVS)
----------------------------------

LVS of ``startup`` and ``rx`` fails with "the schematic holds ideal elements, which can't be drawn":
``cwire_kickb`` in ``cells/startup.sp``, and ``cwire_line``, ``cwire_x`` and ``cwire_copy`` in
``cells/rx.sp``. These capacitors are the estimated wire loads of the schematics. A drawn cell must
lose them, because its extracted netlist carries its own wiring.

The four lines were removed from ``cells/startup.sp`` and ``cells/rx.sp`` (commit 72ac012), and LVS
then passed for all three cells. The macro's own line wires stay in ``cells/silretinabias.sp``.
