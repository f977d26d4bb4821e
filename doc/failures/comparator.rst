Comparator design failures
==========================

These notes record where the comparator and its trim DAC did not work, or
missed a budget, in schematic simulation of ``benches/comparator.sp``, and what
was changed. The figures come from the schematic.

Kickback that depends on CAL
----------------------------

With input switches that stayed closed through the decision, the offset at
code 100000 was about -8 mV at typical. The tail falls by about 0.3 V when the
clock rises and pulls both gates down through their gate-source capacitance.
INN recovers through 10 kohm within the cycle, but TAP, behind 480 kohm, holds
its part of the kick, so the positive side saw a different input in normal
operation than while CAL shorts it to INN. A code found with CAL high would
then leave that difference as offset.

The input switches now track while CKC is low and open one gate delay before
the StrongARM clock rises, so the kick stays on the gate nodes and returns to
them in the reset phase. TAP and VREF see no net charge per cycle in either
mode.

Decision memory from the SR latch
---------------------------------

The first decision after a large input step kept the previous answer for inputs
up to about 0.5 mV beyond the trip point. The NAND latch loaded the two
StrongARM outputs with a capacitance that depended on its stored state. Two
small inverters now sit between the StrongARM outputs and a NOR latch, so both
outputs see the same load in every state.

Long trim units with a filtered reference bias
----------------------------------------------

The first DAC used units 16 um long with their gates on a copy of VREF behind a
rhigh resistor. The unit channel charge and gate coupling moved that bias by
0.3 V every cycle and drove drain_plus above VDD when the units turned on, so
the trip point at code 000000 came out on the wrong side. Long units also take
tens of nanoseconds to form their channel in weak inversion, far longer than
the integration. The units are now 0.5 um long, like the pair.

Trim current from a mirrored bias
---------------------------------

A DAC of current sources, mirrored from the same bias as a tail current source,
gave an LSB of 1.4 mV at typical, 0.7 mV at ss_1v08_0c and above 2 mV at
ff_1v32_70c. The tail node must first discharge from its reset level before the
pair carries its share of the tail current, while the trim units conduct at
once. That lag depends on the threshold voltage, so the LSB did not track the
pair. A second bias node for the units also picked up the charge of its clocked
feed at every edge.

The trim units are now fingers of the input pair: the same length, on the same
gate nodes and on the same tail. Their current follows the pair current through
every phase of the decision and at every corner, and the DAC needs no bias
current.

Trim fingers switched at the source
-----------------------------------

With the fingers switched at their sources, code 000000 gave a trip point of
+28 mV instead of a negative one. A finger whose source floats does not couple
the tail swing onto its gate, so the code changed how far each gate node was
pulled down at the start of the decision, and that difference outweighed the
finger current. All fingers now keep their sources on the tail and the code
switches their drains, so the gate loading does not depend on the code.

Drain switches of unequal strength
----------------------------------

With drain switches of 1.2, 0.6, 0.3 and three times 0.15 um, the trip point at
code 011111 came out 0.46 mV above the one at code 100000, although the code
step was 0.6 mV on average. Each switch is also the cascode of its array, and
its source node starts the decision near the level where the switch turns off,
so the array current reaches the integrating node only after that node has
fallen far enough. A switch that carries more current per width, or a narrow
one with a higher threshold, delays its array longer. Every array now has one
switch finger of 0.2 um per trim finger. The sweep over all 64 codes at
ss_1v08_0c (``--at sweep=1``) then gives steps between 0.61 and 1.81 LSB, so
the DAC is monotonic, but its differential nonlinearity is still about
0.8 LSB.

Time step failures
------------------

Runs stopped at some clock edges with "timestep too small" on node vdd, at every
corner and in one mismatch sample of eight at ss_1v08_0c. More capacitance on
the supply node behind its 1 ohm only moved the stops to other runs. The
testbench now drives VDD straight from the source, so vdd is no longer an
unknown of the solver, and its staircase integrator reads DEC against the vdd
parameter. It also sets ``abstol=1e-11`` and ``vntol=1e-5``. You should do the
same if you build another testbench around this block, or check that your
supply node does not stop the run.

Search that could not bracket the trip point
--------------------------------------------

A plain binary search on the source voltage did not bracket the trip point.
The gate nodes of the pair and the trim fingers share charge with the 2.5 pF
of TAP at every step, and the rest of each step reaches TAP only through the
480 kohm divider, over several microseconds. The search now ends in a tracking
run of 0.3 mV steps, and the trip point is taken from the pin levels
(INP minus INN, 1 ns before each clock edge) of the last six decisions.

Trip search without a bracket at fast
-------------------------------------

In CI run 4fbe635 (schematic, comparator bench) the trip search at
ff_1v32_70c ended with a bracket 1029 mV wide. The trip at code 111111 then
read -486 mV and the LSB read -7.28 mV. At slow and typical the same search
closed to 0.29 and 0.27 mV. An earlier run of the block bench gave an LSB of
0.91 mV at fast. Cause: not found yet. Fix: none yet. Row comparator_lsb
stands in ``signoff/pending``.
