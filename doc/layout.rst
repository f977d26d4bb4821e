Comparator layout
=================

The comparator and its trim DAC are drawn as one cell, ``comparator``, by the
Magic script ``layout/comparator.tcl``. The script places every transistor
and the decoupling capacitor with the kit's own Magic device generators and
draws the taps and wiring with plain boxes. Build it with ``make layout``
(the target lives in ``mk/layout.mk``), which runs::

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl

and writes ``build/layout/comparator.mag``, the generated device cells beside
it and ``build/layout/comparator.gds``. ``make layout-image`` renders
``doc/comparator_layout.png`` from the GDS with ``layout/snapshot.py``.

.. image:: comparator_layout.png
   :width: 40%

Floorplan
---------

The cell is 52.7 um wide and 226.9 um tall (11,963 um2). The reference
decoupling takes the bottom 39 um. Above it, eleven device rows are stacked,
each centred on the same vertical axis and each inside its own tap ring.

=================  =======  =========  ================================================
Row (bottom up)    Devices  Width      Contents
=================  =======  =========  ================================================
logic_p_front      18       32.5 um    clock buffers, CAL inverter, switch drive, input switches (PMOS)
logic_n_front      18       21.4 um    the same gates and switches (NMOS)
logic_p_back       20       37.3 um    code complements, SR latch, output buffer, StrongARM PMOS
logic_n_back       17       23.9 um    code complements, SR latch, output buffer, StrongARM NMOS and tail
switch_minus       9        43.5 um    drain switches to drain_minus, with end dummies
switch_plus        9        43.5 um    drain switches to drain_plus, with end dummies
trim0, trim1       18 each  43.9 um    trim units, with end dummies
pair               6        14.4 um    input pair, with end dummies
trim2, trim3       18 each  43.9 um    trim units, with end dummies
=================  =======  =========  ================================================

Between two rows lies a routing channel. Gate contacts are strapped up on
Metal1 to a via line above their row, source and drain contacts down to a via
line below it, and Metal2 stubs carry each contact to its Metal3 track in the
channel. A net that appears in more than one channel, and every port, has a
vertical Metal4 trunk over the rows, placed near the middle of the net's
contacts. Nets whose spans do not overlap share a track.

Symmetric wiring
----------------

Without care for the wiring, the first drawn version had 43 mV of offset on
the extracted netlist, far beyond the trim range. The StrongARM turns any
difference in coupling between its two sides into offset, and a difference
between the two sides of a trim array into a code-dependent step. The script
therefore treats these nets as partners:

* plus and minus, drain_plus and drain_minus, out_plus and out_minus,
  win_plus and win_minus
* group_plus0 to group_plus5 with group_minus0 to group_minus5, and
  group_dummy with group_fixed

Partners run on neighbouring tracks of the same span in every channel, and on
neighbouring trunks of the same length, with a VSS shield track or trunk on
the outer side of each. The tail and the internal clock get shields of their
own. In ``logic_p_back`` and ``logic_n_back`` the StrongARM devices sit in the
middle of the row in mirrored order, and the input switches in the front rows
are mirrored in the same way, so every device on one side has the same
neighbours as its mate. On the extracted netlist, each partner's total
capacitance is within 1.6 % of its mate's.

The shields cost capacitance. drain_plus carries 123 fF and plus 171 fF after
extraction, of which 57 fF and 89 fF go to VSS.

Common-centroid arrays
----------------------

The input pair is four units of two 3.65 um fingers in the order
A B B A, where A is xpair_plus and B is xpair_minus, with a dummy unit of the
same size at each end. Each unit shares its tail source between its two
fingers.

The 64 trim units fill four rows of 16, two below the pair row and two above
it, at mirrored distances. Each unit is a plus finger and a minus finger of
0.6/0.5 um on a shared tail source. Units are placed in point-symmetric pairs
about the array centre, so every array of two or more units has its
centroid exactly at the centre, for both its plus and its minus fingers. The
finger order in a unit alternates from one unit to the next and is reversed
at the mirror position. The map below gives the array of each unit (5 is
xarray5, F the fixed half-LSB unit), top row first:

=======  ===============================
trim3    2 5 4 5 3 5 4 5 1 5 4 5 3 5 4 5
trim2    2 5 4 5 3 5 4 5 F 5 4 5 3 5 4 5
trim1    5 4 5 3 5 4 5 0 5 4 5 3 5 4 5 2
trim0    5 4 5 3 5 4 5 1 5 4 5 3 5 4 5 2
=======  ===============================

The LSB unit and the fixed unit are single, so they sit in mirrored places
next to the centre, half a unit pitch and half a row pitch from it. Every
trim row ends in a dummy unit on each side, with gate, source and drain on
VSS.

The drain switches keep one 0.2 um finger per trim finger. switch_minus and
switch_plus hold them in the same order (bits 5 to 0, then the fixed or the
dummy finger's switch), each row with a dummy finger at each end, so each
switch sees the same neighbours as its mate on the other side.

Taps, wells and decoupling
--------------------------

Every NMOS row sits in a ring of P+ substrate tap, and every PMOS row in an
N-well with an N+ ring inside it. Each ring is tied at both lower corners to
its supply track. No part of an N+ area outside a well is more than 2.9 um
from a tap (LU.b allows 20 um). Below TopMetal1 the only wide metal is the
Metal5 plates and their straps, at least 0.8 um from other Metal5.

The 2 pF decoupling is four 18 x 18 um cap_cmim units, because the kit's MIM
is at most 30 um on a side. Their Metal5 bottom plates are bridged to each
other and to the VSS trunk. Their TopMetal1 top plates are bridged, and reach
the INN trunk through a TopVia1 above the array.

Ports
-----

Every port is labelled on its Metal4 trunk, at the trunk's lower end.

=====================  ==========================================
Port                   Use
=====================  ==========================================
VDD, VSS               supplies, VSS also the MIM bottom plate
INP, INN               comparator inputs, INN also the MIM top plate
CKC                    clock
CAL                    calibration mode
T5 to T0               trim code
DEC                    decision
=====================  ==========================================

Schematic changes for the layout
--------------------------------

The single 36 x 36 um capacitor in ``cells/comparator.spice`` became four
18 x 18 um units (xdecouple0 to xdecouple3), the same area. The estimated
wire loads (the cwire lines) were removed, because extraction gives the real
ones. No transistor size or finger count changed.

Verification
------------

``signoff/comparator.toml`` holds the cell with its layout and schematic, the
three project corners and the LSB row on ``benches/comparator.sp``. The
divider is not listed as a cell. signoff takes its schematic into the bench
from the deck's own include, for the TAP source.

======================  ===========================================================
Check                   Result
======================  ===========================================================
DRC (kit KLayout deck)  zero errors, ``signoff run signoff/comparator.toml --only drc``
LVS (Magic, netgen)     match, ``signoff run signoff/comparator.toml --only lvs``
Extraction              ``signoff extract signoff/comparator.toml comparator``
======================  ===========================================================

The comparator bench on the extracted netlist gave the figures below, from
ngspice runs on 25 December 2026 of the deck that ``signoff sim
signoff/comparator.toml comparator --corner tt`` writes, with the corner's
models, supply and temperature for slow and fast, on the layout committed in
d55a318. The LSB figures agree with the extracted LSB row of CI run 0f41013.
The last column is the schematic with its wire estimates, from the comparator
bench of CI run 0f41013.

=====================  ===========  ===========  ===========  ============
Figure                 ss           tt           ff           tt schematic
=====================  ===========  ===========  ===========  ============
offset, code 100000    2.75 mV      4.73 mV      7.15 mV      0.96 mV
trip, code 000000      -15.0 mV     -18.2 mV     -22.8 mV     -21.2 mV
trip, code 111111      14.0 mV      17.6 mV      21.6 mV      22.5 mV
LSB                    0.461 mV     0.569 mV     0.704 mV     0.695 mV
decision time          72.7 ns      58.0 ns      60.3 ns      14.8 ns
supply current         3.43 uA      4.21 uA      5.57 uA      0.90 uA
=====================  ===========  ===========  ===========  ============

The LSB row holds at every corner. The decision time has grown fourfold,
because the drain and output nodes now carry their wiring and shields, and
at slow it is far over the 40 ns budget. The trim range at slow no longer
reaches 16 mV on either side. Both are open, see
``doc/failures/comparator.rst``.
