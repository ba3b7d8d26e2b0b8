Drawn core
==========

The reference (``ref``), the start-up (``startup``) and the X receiver tile (``rx``) are drawn by
``layout/core.py``. Every device is one of the kit's own KLayout PCells from the SG13_dev library, drawn
one at a time by ``layout/pcell.py`` under ``$PYTHON_EXE`` and kept in ``build/gds/pcell``. gdstk places
them, adds their wiring and writes ``build/gds/{ref,startup,rx}.gds`` (``make layout``). Each cell's
function begins with a table of its device sizes, keyed by the schematic's instance names (a family such
as ``xd`` stands for ``xd0a`` to ``xd4b``), so that a resized schematic needs only that table changed.
Before drawing, the script compares every width, length and multiplier in the table, and the number of
instances in each family, with the schematic, and stops on the first difference.

.. figure:: ../core.png

   The drawn GDS of ``ref``, ``startup`` and ``rx``, left to right, from ``make layout-png`` at commit
   863f311 (KLayout's LayoutView with the kit's layer colours, ``layout/picture.py``). The geometry is
   unchanged since.

Construction
------------

Each MOS keeps the PCell's fingers and gets a poly bar below them, contacted at both ends, a Metal1 bar
joining the sources below and one joining the drains above. A finger of 0.15 um is drawn by the PCell
as a dogbone, with 0.3 um of Activ around each contact and a 0.15 um channel. This was checked on the
PCell's output for one and for three fingers before the pixel copies were drawn. No finger in the core
is under 0.3 um and off the 10 nm grid.

Devices are placed in rows. Every row carries a tap 1 um wide turned along its whole length, an ntap1 in
the NWell of a PMOS row and a ptap1 beside an NMOS row, so that no Activ lies more than a few um from its
tie. Between rows a channel holds one Metal3 track a net. A Metal2 stub drops from each device pin to its
track, and the tracks of a net meet on a Metal2 spine on the left side, where the ports are labelled on
Metal2's pin layer (10/2). Where a stub from the row below and one from the row above would land too
close together, that channel gets separate tracks for each side. A port that no device uses (PDB of
``startup``, PB of ``rx``) is a labelled Metal2 pad of its own.

Dummies are single fingers whose gate, source and drain are all on VDD. LVS drops them.

Reference
---------

The PMOS pair is one common-centroid array of ten rows. Each row holds two mirror blocks and two
cascode blocks of 13 fingers, with a dummy at each end of both groups. ``xm1`` takes four blocks and
the copies ``xm2a`` to ``xm2d`` take the other sixteen. The ``xm1`` blocks sit at (row, column) (1, 0),
(4, 1), (5, 0) and (8, 1), whose mean is the middle of the array in both directions. Each cascode
block (``xc1`` or ``xc2``) takes the same place in the cascode group as its mirror block.

The NMOS mirror is drawn in three rows of four fingers, with ``xn2`` between ``xn1a`` and ``xn1b``. The
keepers ``xk1a``, ``xk1b`` and ``xk2`` and the clamps ``xpdla`` and ``xpdlb`` share a fourth row.

``xrsil`` is 200 straight rsil segments of 46 um at 0.5 um width on a 0.8 um pitch, and ``xrhigh`` is two
rhigh segments of 51 um at 1 um width (bends 0). The segments are joined head to head on Metal1. None is
bent, so the extracted length is the sum of the PCells' own lengths (9200 um and 102 um), and LVS merges
the series segments into one resistor each. The kit's rhigh PCell already draws EXTBlock (111/0) and
nSD (7/0), which the script asserts.

Start-up
--------

The devices are placed in plain rows: the four series fingers of the level detector's sink, the small
NMOS, the replica units with ``xmkoff``, the replica cascodes with ``xmpc`` and ``xminj``, the small PMOS,
and the five MIM capacitors. The top plate of each MIM leaves on a TopMetal1 strip to a Metal5 island
beside the bottom plate and comes down through TopVia1 and Via4 to Via2. The bottom plate comes down in
its own margin.

X receiver tile
---------------

The ten diode fingers and the two output fingers fill two rows between dummies. The first row holds
``xd0a`` to ``xd4a`` and ``xoa``, and the second holds ``xob`` and ``xd4b`` to ``xd0b``, so that the two fingers
of every unit are mirrored about the middle of the pair of rows and all six units share one centroid.
The boost units are two PCells of eight and seven fingers in the row above, and the pixel copies two
PCells of eight and seven fingers in the NMOS rows below. The cascodes, the tap clamp, ``xbs`` and the
line clamp share one row, and the copy switch with ``xpdn`` another.

Results
-------

``make layout`` and ``signoff run signoff/core.toml --only drc,lvs`` at commit f1cb19f, with
``signoff extract signoff/core.toml CELL`` for the match alone. The area is CELL.area_um2 from LVS.

=========  ===============  ==========  =====  ==========================================================
Cell       Size (um)        Area (um²)  DRC    LVS
=========  ===============  ==========  =====  ==========================================================
ref        195.2 x 181.4    35,420      clean  22 devices and 8 ports match
startup    101.9 x 73.9     7,526       clean  fails: the schematic holds the ideal capacitor cwire_kickb
rx         205.8 x 65.3     13,438      clean  fails: the schematic holds cwire_line, cwire_x, cwire_copy
=========  ===============  ==========  =====  ==========================================================

DRC is the kit's KLayout deck on one thread, without density or antenna rules. For ``startup`` and
``rx`` the netgen match of ``signoff extract``, which leaves the ideal elements out of the schematic, is
unique. With the
``cwire_`` lines removed from copies of the two schematics (a temporary configuration, not committed),
``signoff run --only lvs`` passed for all three cells. The wire loads are the schematics' estimates and
leave the cells once they are drawn (``layout-failures.rst``).

Not run: pex, the core_wake row (its bench is not written), density and antenna rules. The layout has
not been simulated. The PMOS array has dummies at the ends of each row only, with none above or below
the array.
