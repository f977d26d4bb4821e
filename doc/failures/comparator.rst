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

Offset and trim range from unequal wiring
-----------------------------------------

The figures in this and the next note come from the extracted layout
(``layout/comparator.tcl``), on the same testbench at typical. The first
drawn version packed every net onto shared tracks in whatever order fitted.
It gave an offset of 43 mV, and the trip point at code 000000 came out at
+16 mV instead of below zero, so no code could cancel the offset. drain_minus
coupled 12.4 fF to the tail against 4.2 fF for drain_plus, minus coupled
12.6 fF to group_minus4, and group_plus4 carried 77 fF against 88 fF on
group_minus4. With the two sides of each pair on neighbouring tracks but no
shields, the offset was 11.8 mV and the trim range was skewed (-24.9 mV at
000000, +51.7 mV at 111111), because the group nodes still coupled unequally
to their neighbours.

Each net of the StrongARM and of the trim arrays now runs beside its mate on
tracks and trunks of equal length, between VSS shields, and the StrongARM
devices and the input switches are mirrored in their rows. Each net's
capacitance is then within 1.6 % of its mate's, and the extracted offset is
4.7 mV with a trim range of -18.2 to +17.6 mV.

Slow decisions after extraction
-------------------------------

On the extracted layout the decision time for about 0.45 mV is 58 ns at
typical, 73 ns at ss_1v08_0c and 60 ns at ff_1v32_70c, against 14.6 ns in the
schematic and the 40 ns budget at slow. The drain nodes now carry 123 fF of
wiring, half of it to VSS (the shields and the substrate) and a quarter to
the group nodes beside them in the switch rows. At ss_1v08_0c the trim range
also shrank to -15.0 to +14.0 mV, so it no longer reaches the 16 mV budget on
either side. Cause: the extra capacitance on drain_plus, drain_minus,
out_plus and out_minus, with the tail current unchanged. Fix: none yet. A
floorplan with the StrongARM next to the pair row, or a stronger tail, is the
next step.

Trim range at slow without the wire estimates
---------------------------------------------

Once the wire estimates were taken out of the block for its layout, the
comparator bench at ss_1v08_0c gave trip points of -13.6 mV and 13.9 mV at
codes 000000 and 111111, with an LSB of 0.437 mV. Rows comparator_range_low
and comparator_range_high need 16 mV on each side. The slow crossing with
fast passives (ss_1v08_0c_rbcs_cwcs, ``doc/crossings.rst``) gave -13.7 mV and
14.1 mV. With the estimates the same bench had given -17.9 mV, 18.4 mV and
0.576 mV at ss_1v08_0c.

The LSB follows the capacitance on drain_plus and drain_minus, which sets
how long the pair integrates before the latch takes over. These runs added a
capacitor from each drain to VSS in a copy of the cell without estimates:

.. list-table::
   :header-rows: 1

   * - Added on each drain
     - ss_1v08_0c
     - ss_1v08_0c_rbcs_cwcs
     - ff_1v08_70c
     - ff_1v32_70c
   * - none
     - -13.6 / 13.9 mV, LSB 0.437 mV
     - -13.7 / 14.1 mV, LSB 0.442 mV
     - LSB 0.765 mV
     - not run
   * - 2.5 fF
     - -17.0 / 17.5 mV, LSB 0.547 mV
     - -17.1 / 17.8 mV, LSB 0.554 mV
     - LSB 0.922 mV
     - -25.0 / 26.5 mV, LSB 0.818 mV
   * - 5 fF
     - -20.2 / 20.6 mV, LSB 0.647 mV
     - not run
     - **LSB 1.064 mV**
     - not run

The LSB spreads by about 1.7 times from slow to ff_1v08_70c, so the range at
slow and the LSB row at fast leave a narrow window. 5 fF on each drain
restores the range but puts the LSB at ff_1v08_70c above 1 mV. 2.5 fF on
each drain meets both rows at every corner above, with the decision time at
most 19.6 ns.

Cause: the schematic without estimates has too little capacitance on the
drain nodes. Fix: the models configuration and ``flow/crossings.toml`` now
simulate the comparator with the estimates of ``cells/comparator_wires.spice``
(5 fF on each drain, and on the gates, clock and tail). They give -17.9 mV
and 18.4 mV at ss_1v08_0c, and an LSB of 0.987 mV at ff_1v08_70c, only 13 uV
inside the row. In the schematic, 2.5 fF on each drain alone is enough.
The drawn block carries far more on its drains (previous note) and trades
range against decision time in its own way, so check the extracted netlist
at ss_1v08_0c and at ff_1v08_70c whenever the drains change.

Code-dependent drain load from the trim groups
----------------------------------------------

In the drawn comparator each group node (group_plus5 and so on) runs from
its units in the four trim rows to its drain switch in one of the two switch
rows. Its wiring is 32 to 137 fF, 485 fF for the six groups of one side, and
every switch that is on adds its group's wiring to its drain node. At code
100000 drain_minus carries 183 fF of group wiring and drain_plus 350 fF. This
is the larger part of the drain load behind the slow decision above, and its
difference between the sides, which depends on the code, gives most of the
extracted offset (4.73 mV at typical against 1.08 mV in the schematic).

Three layouts were tried on the extracted netlist, each DRC and LVS clean
(hand runs of the comparator bench on each extraction, 25 December 2026),
and none was adopted, because each misses a row that the drawn cell meets
now:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result after extraction
   * - Drain and output tracks spaced from their shields, outputs spaced
       from each other, circuit unchanged
     - 63 ns at ss_1v08_0c and 55 ns at ff_1v32_70c, offset 2.70 mV at ss,
       range at ss shrank to -13.9 / +13.5 mV
   * - One 0.2 um drain switch beside every trim finger (no group nodes),
       tail 1.5 um long instead of 3 um
     - ss: offset 0.28 mV, range -20.5 / +20.2 mV, LSB 0.646 mV, 34.4 ns;
       ff: LSB 1.125 mV, over the 1 mV row
   * - The same with a 16 um pair
     - ss: offset 0.21 mV, range -17.8 / +17.5 mV, 34.5 ns; ff: LSB
       1.002 mV, over the 1 mV row

The extracted LSB at fast is 1.75 to 1.8 times the one at slow, and 13 to 31%
above the schematic one, while the range row at slow and the LSB row at fast
leave a ratio of about 1.97. Fix: none yet. The per-finger drain switches
remove the code-dependent load and the offset. What remains is to find why
the extracted LSB runs above the schematic one (the gate nodes carry 216 fF
each, 92 fF of it between plus and minus) and to narrow the spread of the LSB
over the corners.

Binary trim groups that were not monotonic through mismatch
-----------------------------------------------------------

With binary groups of 0.6/0.5 um fingers (0.3 um2), one finger's current
varies by about 23 % in weak inversion, and the step from code 011111 to
100000 swaps 126 fingers for a net change of two. That step has a mean of
1 LSB and a spread of sqrt(126) x 0.23 / 2 = 1.29 LSB, so it is negative in
about 22 % of mismatch draws. The
offset residuals over the 40 offset-bench samples also spread about three
times wider than an ideal DAC allows (sigma 0.50 against 0.17 mV).

Fix: the three MSBs are now seven thermometer segments of eight units, the
three LSBs stay binary (4, 2 and 1 units), and every finger has its own
drain switch. No code step then swaps more than 30 fingers, at the segment
boundaries. A unit of 1.2/1.3 um (1.56 um2, about 10 % current spread)
keeps every step positive in 99.9 % of the model's draws
(``+unit_sigma_pct=10.1``, 10,000 draws), against 99.4 % at 12 %.

Input pair from the trim unit
-----------------------------

An input pair of the trim unit itself needs far more units than the array
holds. With 24 pair units of the 2.4/0.5 um trim finger the LSB at
ss_1v08_0c was 1.85 mV, and with 60 units of the 1.2/1.3 um finger it was
1.19 mV, against the 0.51 to 0.65 mV that the range row at slow and the LSB
row allow. The LSB in weak inversion goes with the number of units on a side,
so about 150 units a side would be needed, with their gate and drain
capacitance. The old DAC reached 0.59 mV with 24 pair widths only because its
0.6 um fingers carried much less current for their width than the 3.65 um
pair fingers. Longer trim fingers do not help either: in this kit a longer
finger carries more current, not less (2.4/2.0 um gave an LSB of 3.55 mV at
slow). Figures from hand runs of the comparator bench, schematic.

Fix: the pair fingers keep the trim unit's length (1.3 um) and are 2.5 unit
widths wide (3.0 um), 24 on each side, placed between the trim rows.

Trip search without a bracket
-----------------------------

The comparator bench stepped TAP through the divider, and the larger gate
capacitance of the new units kicked TAP by up to 0.45 mV a cycle behind its
480 kohm. At ff_1v32_70c all six closing decisions of the code 000000 block
stayed on one side and the bench printed a trip point of 493 mV. The sweep
mode of the same bench failed the same way at typical and slow, so its
figures, and the earlier statement that the DAC is monotonic, were not
measurements.

Fix: the comparator bench and the new trim sweep (``benches/trim_sweep.sp``)
drive INP through 10 kohm from a source, like INN. The share of TAP's source
resistance is measured on its own by the tap_charge bench.

Time step failures in the trim sweep
------------------------------------

The first trim sweep found the trip point of every code in a transient, five
decisions a code. With the comparator bench's options (reltol 1e-4, abstol
1e-11, vntol 1e-5) it stopped with "timestep too small" on node ckc or inn in
three of eight mismatch samples at ss_1v08_0c, and a finished run took about
15 minutes of one core for 333 decisions, so eight samples would have taken
two hours of CI. These variants were tried at ss_1v08_0c, two samples each
(hand runs, 26 December 2026, schematic):

.. list-table::
   :header-rows: 1

   * - Variant
     - Result
   * - reltol 1e-3
     - both finished, 11 to 12 minutes a run
   * - reltol 1e-3 with the breakpoint grid of the offset deck
     - over 15 minutes a run, stopped by hand
   * - reltol 1e-3, comparator clocked at 8 MHz
     - both stopped with "timestep too small"
   * - the same with a grid for the 8 MHz period
     - finished in 13 minutes, but the LSB read 1.06 and 0.87 mV against
       0.68 and 0.65 mV at 4 MHz, so the trip points depend on the period
   * - reltol 1e-3, one decision after each code change left out of the
       search
     - both stopped with "timestep too small"

The finished runs also showed steps that alternated between about 0.3 and
1.7 LSB from one code to the next, which random unit mismatch cannot give.
Trip points found by bisection carried errors of up to about 0.7 LSB, and a
smallest step read from them is not a measure of the DAC.

Fix: the trim sweep is now a DC sweep of the code with the cell held at the
start of a decision (clock high, both gates on VREF, both drain nodes at
VDD). The difference of the two drain currents gives the DAC's output at each
code, and its smallest step in LSB is the figure. A run of the extracted cell
takes about a minute.

Offset at mid code on the compact cell
--------------------------------------

On the compact cell the trip point at code 100000 came out 1.95 mV at
ss_1v08_0c at first. Partner nets drawn on equal tracks and a tail device
with its drain between two sources brought it to 1.11 mV. With the final
sizes it is 2.80 mV at typical, 1.10 mV at slow and 4.49 mV at fast and hot,
against 0.44 to 0.52 mV on the schematic (half an LSB by design), and it
shifts the whole trim range by the same amount. Hand runs of the comparator
bench on the extracted cell, 26 December 2026.

The extracted nets still differ in their coupling to their own gate node:
drain_plus to plus 5.81 fF against drain_minus to minus 6.41 fF, and
out_plus to plus 6.23 fF against out_minus to minus 6.55 fF. CKC couples
0.96 fF to out_plus and 0.02 fF to out_minus. Made equal in a copy of the
extracted netlist, the couplings onto plus and minus moved the offset by only
0.3 mV.

With the segments' finger drains joined and the 2 um input switches, the
trip point at code 100000 of the extracted cell is 4.78 mV at typical,
4.16 mV at slow and 6.45 mV at fast, against 0.93 to 1.80 mV on the
schematic (CI run 8516eb2). Calibration removes it, but the cause in the
drawing is not found yet. Fix: none yet. It stands in ``signoff/pending``
under comparator_layout.

Offset after calibration on the extracted cell
----------------------------------------------

In CI run 5a3b98e, the first to judge offset_cal on the extracted
comparator, the residual offsets at ss_1v08_0c spread from -7.22 to +1.68 mV
over the 29 samples that finished before the run was stopped, and five of
them lay beyond 3 mV. With CAL high the plus gate samples INN through its own
switch, and in operation it samples TAP through the other switch, and on the
drawn cell the trip points of the two paths differed by up to about 3 mV,
differently in each sample. The schematic showed the same in a smaller
measure: in the submission CI run of commit a8c6314, 3 of its 40 samples
calibrated beyond 3 mV (offset_cal 0.925) and 19 beyond 1.5 mV.

Cause: the gates had not settled when tracking ended. The decision pulls
both gates down by about 0.3 V through the pair's gate-source capacitance,
and the 0.5 um input switches, near threshold at 0.6 V at slow, brought
them back with a time constant of about 90 ns within the 125 ns that CKC is
low. At the end of tracking the plus gate sat 5 to 7 mV above its source and
the minus gate about 6 mV above, and the difference changed by about 2 mV
between the CAL path and the operating path, which is what the search then
left as offset (sample 5 at slow, schematic: code 35 where 38 was right,
-2.21 mV after calibration).

Fix: the eight input switches are 2 um wide (two 1 um fingers). At the end
of tracking both gates now sit about 0.7 mV above their source, alike on
both sides to within 0.1 mV, in either mode. Six samples at ss_1v08_0c
calibrated to -0.23 to +0.43 mV on the schematic, against -1.93 to +1.33 mV
with the same draws and 0.5 um switches, and six samples of the extracted
cell calibrated to -0.08 to +0.28 mV (hand runs of ``signoff sim
signoff/kawa_boost.toml offset``, 26 December 2026, the extracted cell by a
copy of the configuration with the comparator's layout key, samples 1 to 3
and three of a second seed). In CI run 8516eb2 all 40 samples of the
schematic calibrated to -0.51 to +0.51 mV.

Segments simulated unit by unit
-------------------------------

Each trim unit had its own inner node between finger and drain switch, so
the schematic carried 64 units of four devices and 128 inner nodes, most of
them floating behind an open switch. An offset sample took 400 to 590 s of
one core against about 94 s for the binary DAC, and the whole-circuit runs
took about 1.8 times as long (28.6 against 15.8 s a simulated microsecond at
typical and 25 uA, the same deck with the segments merged). The submission
CI run of commit a8c6314 took 98 minutes.

Fix: the eight units of each thermometer segment have their finger drains
joined on each side (two Metal3 lines along the segment's row), so each
segment is one finger device and one switch device of eight per side, and
the pair is one device of 24 per side. LVS merges the drawn fingers into
these devices. An offset sample now takes about 80 s of one core. The
binary units keep their own inner nodes.

Divider settling after CAL_DONE
-------------------------------

With the 2 um input switches, the regulation runs at typical and at fast
with 50 uA gave no figures, because the two halves of their record differed
by 5.3 and 7.7 mV. V+ fell about 15 mV below its level after CAL_DONE and
climbed back over 10 to 20 us.

Cause: CAL falls about 1 ns after CKC, at the start of a tracking phase. The
decision had pulled the plus gate about 0.43 V down, and in that first
nanosecond the gate drew its charge from INN, but the rise of the tail then
pushed the charge back into TAP, through the other switch. TAP rose 4.3 mV in
20 ns at fast and 50 uA, and behind the divider's 480 kohm it took about
4 us a time constant to return, to the 0.4 mV by which the sampling holds it
above the divided V+ in every period (*diagnosis*: the deck of that run with
TAP and the gates saved, 26 December 2026). While TAP read high the skip
loop held V+ low.

Fix: none in the cell yet. A latch that lets CAL change the switches only
while CKC is high would keep the whole tracking phase in one mode. The record
of a loaded regulation run now starts 8 us after CAL_DONE in place of 3 us,
which gave figures for every regulation run of CI run 8516eb2. At slow the
divider settles more slowly, and hold sample 3 of that run still gave no
figure: its halves differed by 5.3 mV, with V+ climbing from 2.974 to
2.987 V between 6 and 20 us. vplus_mismatch and hold_search stand in
``signoff/pending`` until the latch is built.

Sign-off time with the extracted cell
-------------------------------------

CI run 5a3b98e gave the comparator its layout key in
``signoff/kawa_boost.toml``, so every bench simulated the extracted cell (466
devices and 2,005 wiring capacitors, against about 220 devices in the old
schematic). The whole-circuit runs took 1.5 to 2 times as long as in CI run
d1df53f (regulation without load at slow 54 minutes against 26), some offset
samples ran for more than 14 minutes against about 2, and after 73 minutes the
run was still in the offset samples, with the hold, step, calibration and
model benches to come. It would have passed the two hours that CI allows, so
the run was stopped and the models configuration simulates the comparator
schematic with its wire estimates again.

With the segments merged and the 2 um switches, an offset sample of the
extracted cell still took 350 to 410 s against about 80 s for the schematic
(hand runs sharing the cores, 26 December 2026), so the 40 samples alone
would take about four core-hours. The models configuration keeps the
schematic, and offset_cal on the extracted cell stands in
``signoff/pending`` under offset_cal_extracted with the hand-run figures.
