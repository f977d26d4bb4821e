Doubler core: design failures
=============================

Every figure below comes from the schematic, on the core testbench
(``benches/core.sp``) at the corner named, unless a note names another run.
The early cases drove the bottom plates with the testbench inverter chains
(``drivers=0``), the later ones with the lsdrv block, as each note says.

Wells forward-biased at start-up
--------------------------------

The first cut had no diodes on the top plates. When pumping started at
12.06 us (typical, inverter chains), the stage-1 p-well at VDD was
forward-biased by 1.12 V against a falling top plate, the stage-1 n-well by
0.62 V, and the stage-2 wells by 0.62 V and 0.58 V.

While VMID is still near VDD - 0.3 V, a stage-1 top plate must stay between
VDD - 0.4 V (p-well) and VMID + 0.4 V (n-well), a window about 0.5 V wide,
while its bottom plate swings by VDD. Each switch is gated by the other top
plate, which is held inside the same window, so neither switch gets enough
gate drive and the junctions carry the charge. Stage 2 behaves the same way
while VPLUS lags VMID.

Schottky clamps (schottky_nbl1) now run from each stage input to both of its
top plates and from both top plates to the stage output. They carry the
charge until VMID and VPLUS have risen far enough for the switches to take
over.

First stage-1 edges too fast for the clamps
-------------------------------------------

With 200-finger clamps and the bottom plates driven through about 10 ohm,
the first pumped edge still forward-biased the stage-1 p-well by 0.51 V at
slow and 0.67 V at fast (inverter chains). The clamp current is set by the
swing that does not fit the window over the driver resistance, and the
series resistance of the clamp (1360 ohm per finger) adds most of the
excess. Clamps of 1000 fingers reached 0.38 V at slow, but their reverse
leakage at 70 C would be about 13 uA.

A 200 ohm rppd resistor now sits between each B1 port and its bottom plate.
With 200-finger clamps the first edges now reach 0.375 V at slow and 0.32 V
at fast (lsdrv block). The transfer still settles within the half-cycle, and
going from 100 to 200 ohm moved the settled V+ at slow by 2 mV.

Stage-2 reverse charge near its bound
-------------------------------------

With 40 um NMOS and 80 um PMOS in stage 2, the reverse charge was 14.3% of
the forward charge at typical and V+ reached only 3.76 V (inverter chains,
settled, 51 uA). During the slow B2 edges the old switches stay on while
their top plates move, and a wide switch holds its top plate at the old
level for longer, so more charge flows back to VMID and out of VPLUS.

The stage-2 switches were halved to 20 um and 40 um. The reverse charge fell
to 4.2% and V+ rose to 3.87 V in the same case. Halving them again gave 2%
but left the top plates 0.22 V outside VMID and V+ and raised the stress
ratio to 1.70.

Skip mode with slew-limited B2 edges alone
------------------------------------------

At fast with no load, pumping one half-cycle in three from V+ = 3.0 V, a
stage-2 branch that has just delivered holds only V+ - VMID. Without the
stage-2 clamps, the slew-limited B2 edges (about 1 mA into 25 pF, inverter
chains) left a top plate 0.40 V above V+ with both stages skipping, and
0.58 V above V+ with stage 1 pumping every half-cycle, which lifts VMID
toward 2 x VDD. The switches cannot catch the top plates within 0.4 V at
that slew, and slower edges would cost more reverse charge.

The stage-2 clamps now bound the top plates. The same two cases reach
0.25 V and 0.29 V, with a reverse charge below 1% in stage 2, so the VMID
bound of the plan's fallback is not needed for the core.

Stage-2 clamps against the lsdrv assist edge
--------------------------------------------

With the lsdrv block as driver, its assist pair steepens the second part of
each B2 edge. With 50-finger stage-2 clamps the top plates rose 0.40 V above
VPLUS at fast, 2.5 us into start-up while VPLUS still lagged VMID. The
stage-2 clamps now have 100 fingers, and the same case reaches 0.34 V.

Reverse leakage of the precharge diodes
---------------------------------------

The first-cut precharge diodes had 100, 100 and 200 fingers. A DC operating
point of the core in its idle skip state (VMID 2.26 V, V+ 3.0 V,
ff_1v32_70c) gave 1.7 uA of reverse current in the VDD to VPLUS diode alone.
The pump pays that current back from VPLUS, which costs about three times as
much from VDD, so this one diode took about 5 uA of the 12 uA no-load budget.
The precharge diodes now have 20, 20 and 50 fingers. They still hold each
difference below 0.4 V during the 10 us supply ramp (0.34 V at slow).
