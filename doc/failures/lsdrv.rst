Level shifters and drivers: design failures
===========================================

Every figure below comes from the schematic, on the lsdrv testbench
(``benches/lsdrv.sp``) at the corner named. Unless a note says otherwise the
outputs were loaded with the doubler core.

Stage-2 outputs stalled at low VMID
-----------------------------------

With the first-cut output pair alone (16 um PMOS, 5 um NMOS, about 1.2 mA at
VMID = 2.1 V), B2A and B2B did not swing within a half-cycle at
VMID = VDD - 0.4 V. At typical, with the 25 pF plate held at VMID through
100 ohm, B2A ended its high half-cycle at 0.72 V and B2B its low one at
0.14 V, against 90% and 10% of 0.8 V. The sg13_hv devices are in weak
inversion at 0.8 V of gate drive and carry about 40 times less current than
at 2.1 V, so a pair sized for the slew at the regulated VMID cannot move the
plate in 250 ns.

An assist pair (60 um PMOS, 20 um NMOS) was added. It turns on through an
rhigh and MIM delay after its own main device, late enough that the main pair
alone sets the 50% crossing at the regulated VMID. Each turn-off stays
immediate. The outputs now pass 90% and 10% of VMID within the half-cycle at
typical and fast.

Delay capacitor shorted by its net name
---------------------------------------

The NMOS-side delay node was first called ``gnd``. ngspice maps that name to
ground even inside a subcircuit, so the delay capacitor was shorted and the
assist NMOS never turned on (B2B stayed at 0.61 V). The node is now ``gnl``.
Never use ``gnd`` as a local net name in this project.

Assist pair kicked the stage-2 top plates
-----------------------------------------

With a 0.5 Mohm delay resistor the assist turned on while the main edge was
about 70% done at fast. The step in bottom-plate current pushed the
top plates 0.42 V below VMID at VMID = 2 x VDD (ff_1v32_70c), beyond the
0.4 V bound. The resistor was lengthened to 0.9 Mohm, which gave 0.36 V below
VMID and 0.38 V above V+ at that corner. The core has since halved its stage-2
switches, and the same case now reaches 0.38 V below VMID and 0.40 V above V+.
In regulation (VMID = 2.26 V at fast) the top plates stay within 0.30 V.

Level-shifter outputs kicked below VSS
--------------------------------------

When a shifter pull-down turned off, its channel charge drove the low output
to -0.19 V (typical). With VMID = 2 x VDD the cross-coupled PMOS then saw
2.6 V, a stress ratio of 2.17. A cascode on VDD did not help, because the
cascode conducts while the output is low. A half-size dummy NMOS on each
output, gated by the opposite input, now cancels the charge and leaves
-0.06 V.

Inner stack nodes kicked below VSS
----------------------------------

The middle nodes of the NAND stacks on VMID fell to -0.29 V at typical when a
gate fell while the node was floating. The stress ratio over all lsdrv nets
was 2.08 at typical and 2.16 at slow in regulation. Each stack now has the
input that turns off first next to its rail, so that a floating inner node is
left at a level far from the rail that the next kick pushes it towards. The
stress ratio is now 1.85 at typical and 1.92 at slow.

Crowbar current in the delay gates
----------------------------------

The NAND that reads the slowly rising delay node conducted from VMID to VSS
for tens of nanoseconds on every edge. The charge that the block drew from
VMID for itself was 2.1 pC per pump event at typical. The PMOS on the
delayed input is now 0.3 um by 4 um, which gives 1.5 pC per event.

Stage-2 pair crossed late
-------------------------

With the 25 pF plates held at VMID through 100 ohm (before the core was
available), the falling plate passed 50% 2.1 ns after the rising one at
typical, because the 5 um NMOS was weaker than the 16 um PMOS. The NMOS is now
5.5 um. With the core as the load the gap stays below 0.6 ns at every corner.

Stress at slow without load
---------------------------

Once the whole-circuit runs finished at every corner, row stress_ratio
measured 2.049 at ss_1v08_0c without load, against 2.0 (regulation bench,
schematic, ``signoff sim`` on 25 December 2026). The stress probes name the
pair: VMID against the low output of a stage-2 level shifter (``x2a`` and
``y2b``), 2.21 V across the shifter's cross-coupled PMOS. Two effects add up.
The shifter output dips about 0.13 V below VSS when its pull-down turns on
while the half-size dummy on the same output turns off, which the dummies
cancel to about 0.06 V at typical only. And VMID stood at 2.07 V
(1.92 x VDD) when the dip came.

That VMID came from the bench, not from regulation. The first pump event
after CAL_DONE starts from the levels that the bench held, and lifted VMID
from 1.94 V to 2.07 V at slow, where the skip period without load is 40 us
and little draws VMID down. The events after it took VMID to 1.975, 1.943 and
1.933 V. Starting the record after the first event left the figure at 2.049,
because VMID was still 2.07 V at the second event. With the record started
after the second event, the figure is 1.929 at slow (1.881 at typical,
1.809 at fast), and the row is met.

The margin is small all the same. The load-step bench, which the row does
not judge, prints 2.007 at typical and 2.052 at slow, because its first event
from the held state comes with the load step. A shifter output that stays at
VSS, or a VMID held further below 2 x VDD without load, would give the
margin back.

Still open
----------

At slow (ss_1v08_0c) the stage-2 outputs do not swing at
VMID = VDD - 0.4 V = 0.68 V, so works_low_vmid is 0 there. They do at 0.9 V
and not at 0.85 V. At 0.68 V the sg13_hv PMOS carries about 0.12 uA per um,
so 90% of VMID on 25 pF within 250 ns would need an assist PMOS of about
500 um, and its gate charge would cost more at the regulated VMID than the
efficiency budget allows. This affects only start-up, where stage 1 should
lift VMID past 0.9 V within its first events. The startup bench at slow will
show whether stage 2 then follows.

The crossings (``doc/crossings.rst``) show the same at ff_1v08_70c, fast MOS
at 1.08 V and 70 C, where works_low_vmid is 0 as well. At 1.32 V with fast
MOS the outputs swing. The lowest supply therefore decides this case more
than the process does, and the start-up argument above must hold at both
MOS extremes at 1.08 V.

Stress at fast with the extracted comparator
--------------------------------------------

In CI run 5a3b98e, the first with the extracted comparator in every whole-
circuit run, the regulation run at ff_1v32_70c and 25 uA gave a stress ratio
of 2.039: the stage-2 driver's B2B output reached 2.69 V against the gate
node of its own PMOS, so VMID rose about 0.05 V above twice VDD in the
record. The schematic of the same segmented comparator, with its wire
estimates, gave 2.0387 in the same run (hand run of ``signoff sim``, 26
December 2026), so the drawn cell is not the cause. The comparator of before
the redraw gave 1.839 there (CI run d1df53f), and the other regulation runs
of 5a3b98e stayed below 2.0. The calibrated code (28 at fast) changed with
the new DAC, and with it the order of pumped and skipped half-cycles.

With the segments merged into devices of eight and the 2 um input switches,
the same run gave 1.839 (CI run 8516eb2), and every regulation run stayed
at or below 1.929, so the row is met again. The calibrated code there is 31,
as with the old comparator. The cause of the 2.039 was not found, and no
change was made to lsdrv for it.
