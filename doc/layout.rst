Comparator layout
=================

The comparator and its trim DAC are drawn as one cell, ``comparator``, by the
Magic script ``layout/comparator.tcl``. The script places every transistor
and the decoupling capacitor with the kit's own Magic device generators and
draws the taps and wiring as plain boxes in loops over the regular array.
Build it with ``make layout`` (the target lives in ``mk/layout.mk``), which
runs::

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl

and writes ``build/layout/comparator.mag``, the generated device cells beside
it and ``build/layout/comparator.gds``. ``make layout-image`` renders
``doc/comparator_layout.png`` from the GDS with ``layout/snapshot.py``.

.. image:: comparator_layout.png
   :width: 40%

Sizes you can change
--------------------

The device sizes sit at the top of the script as Tcl variables: the finger
width and length (``finger_w``, ``finger_l``), the drain switch
(``switch_w``, ``switch_l``), the tail device (``tail_w``, ``tail_l``), and the
width and number of the input pair units (``pair_w``, ``pair_units``), which
share the finger length. Every position is computed from the generated
devices, so you can change them and rebuild. Keep them equal to
``cells/comparator.spice``, because LVS compares the two. A pair count that is
not a multiple of eight leaves the outer places of the middle pair row empty.

Floorplan
---------

The cell is 60.3 um wide and 109.5 um tall, 6,602 um2 as signoff measures
it. The lower 57 um hold the logic in four rows, and the upper 53 um hold the
device array. The four decoupling capacitors lie over the array.

The array has eleven rows of eight units, with a dummy unit and a substrate
tap at each end of every row and a tap line down the middle. From the bottom,
the rows hold the thermometer segments 6, 4 and 2, the binary row, three rows
of input pair units, and the segments 1, 3, 5 and 7. Each unit is one
generated device with two fingers, the plus finger and the minus finger, on a
shared tail source. The pair units have the trim unit's length and 2.5 times
its width (3.0 um against 1.2 um), so the pair rows are taller. The units alternate between plus on the left and plus on
the right, so plus and minus fingers interleave along every row.

Between neighbouring units sits a pair of drain switches with a shared drain
on drain_plus or drain_minus, and a single switch sits at each row end and on
each side of the middle. Each switch is joined to its own finger's drain by a
Metal1 strap of about 0.5 um. The generators cannot let the two devices share
diffusion, because the switch gate would end 0.04 um from the finger's
diffusion. In a segment row the eight plus finger drains are also joined by
one Metal3 line along the row, and the eight minus finger drains by another,
so the segment is one device of eight on each side, as in the schematic. The
two lines run 0.42 um either side of the tail line, plus on the gate side and
minus on the drain side, and each is 44.5 um long. The binary row keeps one
inner node for each unit. No group net crosses the array. The switch gates of a row reach the
lines of that row's segment, which run along the row in its gate channel.

Rows face each other in pairs. Two rows share a drain channel, which holds
only drain_plus and drain_minus on Metal2, 1 um apart. The next two rows share
a gate channel, which holds plus and minus and the segment lines of both
rows. The tail runs on Metal3 along the middle of each row, with a via on
every source. The drain, tail and gate nets rise through the middle of the
array on Metal4 spines, in the order plus, VSS, drain_plus, tail, drain_minus,
VSS, minus, so each drain spine has a VSS shield on its outer side. Each
segment line comes up from the decoder on its own Metal4 trunk and drops into
its row's gate channel.

Below the array, the two front logic rows hold the StrongARM core in the
middle, mirrored about the cell's axis, with the clock buffers, the switch
drive and the input sampling switches on either side. The plus side switches
sit on the left and the minus side switches on the right, each input
switch as two 1 um fingers. The two back rows
hold the code complements, the segment decoder, the SR latch and the output
buffer. Each logic row sits in its own tap ring, and a channel between two
rows carries Metal3 tracks. The drain pair, plus and minus, the outputs and
the inverted outputs each run on neighbouring tracks of a shared span,
nested about the drain pair, so every net has a neighbour of its own side.

Matching
--------

Within a row the two halves mirror each other with plus and minus exchanged.
The plus and minus fingers of every row therefore have their centroid on the
cell's axis, and each side has the same number of single switches, shared
switches and drain contacts. The input pair fills the three middle rows, so
its centroid lies at the array's centre. The thermometer
segments take rows in turn above and below the pair, nearest first, so a
gradient along the array adds to a segment's step and takes it away again at
the next one. In the binary row the 4-unit group sits in places 0, 3, 4 and
7, the 2-unit group in places 1 and 6, the LSB unit in place 2 and the fixed
unit in place 5.

The drain channels alternate the order of their two tracks, and the shields
on the Metal4 spines run as far down into the logic on both sides. On the
extracted netlist, drain_plus and drain_minus differ by 0.4 %, plus and minus
by 0.1 % and the outputs by 1 %. The tail device has two fingers with its
drain in the middle, so both latch sources sit next to a VSS contact.

Taps, wells and decoupling
--------------------------

The array's taps are P+ lines at the middle and at both edges, tied to VSS
in every row. The tie sits in the wider of the two gaps between the row's
tail line and its channels, clear of the drain tracks that pass the middle.
In a segment row the middle tie lies just beyond the joining line on the
gate side, and a Metal3 stub on each VSS shield mirrors its pads on the drain
side, so both joining lines pass the same metal at the middle. The drain
tracks' pads on the spines stretch towards the tail spine to leave room for
the stubs.
No N+ area is more than 14.9 um from a tie (LU.b allows 20 um).
Every NMOS logic row sits in a P+ ring and every PMOS row in an N-well with
an N+ ring.

The 2 pF decoupling is four 18 x 18 um cap_cmim units over the array, with
2.8 um between the two columns. Below Metal5 only the Metal4 spines and
trunks pass under them. The Metal5 bottom plates are bridged to each other
and reach both VSS shields through Via4 in the gap between the columns. The
TopMetal1 top plates are bridged and reach the INN trunk through a TopVia1
below the lower left unit.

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

Verification
------------

``signoff/comparator.toml`` holds the cell with its layout and schematic, the
three project corners and the LSB row on ``benches/comparator.sp``.

=======================  =============================================================
Check                    Command
=======================  =============================================================
DRC (kit KLayout deck)   ``signoff run signoff/comparator.toml --only drc``
LVS (Magic, netgen)      ``signoff run signoff/comparator.toml --only lvs``
LU.b and wide metal      ``make kit_rules``
Planted fault            ``signoff run signoff/comparator.toml --only faults``
Extraction               ``signoff extract signoff/comparator.toml comparator``
=======================  =============================================================

The layout needs no change to ``cells/comparator.spice``. The dummy units are
shorted, so LVS drops them.

Wiring capacitance
------------------

These are the total coupling capacitances of each net in the extracted
netlist of CI run 8516eb2, which ``signoff extract`` also writes to
``build/extracted/comparator.spice``. They count wires only. The junctions
are in the device parameters. The tail couples to the joining lines of the
segment rows, which run beside it.

=============  ========  ===========
Net            Total     Of it to VSS
=============  ========  ===========
drain_plus     78.0 fF   29.0 fF
drain_minus    77.7 fF   27.2 fF
plus           193.1 fF  68.5 fF
minus          192.9 fF  68.1 fF
out_plus       19.7 fF   2.0 fF
out_minus      19.9 fF   2.3 fF
tail           191.1 fF  16.3 fF
=============  ========  ===========

Extracted figures
-----------------

The first three columns come from the extracted layout in CI run 8516eb2
(``signoff/comparator.toml``, the comparator bench at each corner). The last
column is the schematic with its wire estimates at ss_1v08_0c, from the
comparator bench of ``signoff/kawa_boost.toml`` in the same run.

=====================  ==========  ===========  ===========  ============
Figure                 tt          ss_1v08_0c   ff_1v32_70c  ss schematic
=====================  ==========  ===========  ===========  ============
offset, code 100000    4.78 mV     4.16 mV      6.45 mV      0.93 mV
trip, code 000000      -18.1 mV    -19.1 mV     -15.2 mV     -18.1 mV
trip, code 111111      27.8 mV     26.7 mV      28.8 mV      19.9 mV
LSB                    0.729 mV    0.727 mV     0.698 mV     0.602 mV
decision time          10.4 ns     14.0 ns      9.0 ns       8.3 ns
supply current         3.48 uA     3.01 uA      4.22 uA      1.77 uA
=====================  ==========  ===========  ===========  ============

The decision time, the LSB and the trim range at slow meet the comparator's
rows with margin. The offset at code 100000 is above its 1 mV row at every
corner and shifts the trim range by the same amount
(``doc/failures/comparator.rst``, ``signoff/pending``). Calibration cancels
it in operation: six hand-run offset samples of the extracted cell
calibrated to -0.08 to +0.28 mV. The extracted cell draws 3.01 uA at slow
against 1.77 uA on the schematic.

The models configuration simulates the comparator schematic with its wire
estimates, because 40 offset samples of the extracted cell would not fit the
sign-off's time, and ``signoff/pending`` holds the drawn cell's open items
(comparator_layout, offset_cal_extracted).
