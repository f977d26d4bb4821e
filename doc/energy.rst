Energy balance at 50 uA, typical
================================

The efficiency row is measured by ``meas/regulation.py`` on the whole-circuit
regulation run at typical (1.2 V, 27 C) with 50 uA, over a window of whole
skip periods at whose ends V+ and VMID are back within 1 mV. This page
explains that figure by its losses. Every figure comes from the schematic
with estimated wire loads.

Measured
--------

The whole-circuit run is the regulation run at typical and 50 uA of a CI run
on commit a8a9662 (25 December 2026). That CI run was cut short by a restart
of the machine after this run had ended, and its figures are those of CI run
0f41013 to the last digit printed.

=================================  ==============
Quantity                           Value
=================================  ==============
Window                             11.00 to 13.25 us, 4 pump events
Pump events                        1.78 per us (44 % of the half-cycles)
Mean VDD, V+ and VMID              1.1998, 2.9967, 2.0754 V
Input power, net of stored energy  273.6 uW (stored energy 0.48 % of input)
Output power                       149.8 uW
Efficiency                         54.76 %
=================================  ==============

Losses
------

Each loss is computed from the block figures below at typical and the event
rate of the whole-circuit window. A stage that delivers a current I from an
input Vin to an output Vout, with its top plates refilled from Vin and its
bottom plates driven from Vin, draws 2 I from Vin. Its charge-redistribution
loss is therefore I (2 Vin - Vout), whatever the skip pattern, and reverse
charge adds its share r to the charge that the stage draws.

.. list-table::
   :header-rows: 1

   * - Item
     - Power
     - Share of input
     - Source
   * - Output, 50 uA at V+
     - 149.84 uW
     - 54.76 %
     - whole-circuit run
   * - Charge redistribution, stage 2, I2 (2 VMID - V+)
     - 59.17 uW
     - 21.62 %
     - I2 = 51.27 uA (load, divider, leakage)
   * - Charge redistribution, stage 1, I1 (2 VDD - VMID)
     - 34.61 uW
     - 12.65 %
     - I1 = 106.8 uA (stage 2, its drivers and bottom plates)
   * - Bottom plates, 2.1 pF at VDD and 0.35 pF at VMID a plate
     - 8.05 uW
     - 2.94 %
     - estimates in ``cells/doubler_core.spice``
   * - Reverse charge, stage 1 (2.95 % of the forward charge)
     - 7.57 uW
     - 2.77 %
     - core bench, pumping every half-cycle
   * - Reverse charge, stage 2 (0.15 %)
     - 0.31 uW
     - 0.11 %
     - lsdrv bench, VMID and V+ held at their regulated levels
   * - Drivers and level shifters, own charge (0.70 pC at VDD and 1.50 pC at
       VMID an event)
     - 7.03 uW
     - 2.57 %
     - lsdrv bench
   * - Divider, 0.979 uA at V+
     - 2.93 uW
     - 1.07 %
     - operating point of the divider cell
   * - Comparator with its DAC bias, 0.904 uA
     - 1.08 uW
     - 0.40 %
     - comparator bench
   * - Clock generator, 0.50 uA and 0.14 pC an event
     - 0.91 uW
     - 0.33 %
     - clkgen bench
   * - Clamp and precharge diode leakage
     - 0.64 uW
     - 0.23 %
     - operating point of the diodes at the regulated levels, the clamps
       reverse-biased half of the time
   * - Sum
     - 272.14 uW
     - 99.45 %
     -

The items account for the measured input to within 1.5 uW, or 0.55 % of the
input, so the efficiency computed from them is 55.06 % against the 54.76 %
measured. The calibration logic holds its code with its clock stopped, and
its leakage is left out.

The block figures come from ``signoff sim`` of the core, lsdrv, clkgen and
comparator benches at typical on 25 December 2026, with the whole-circuit
options. The clkgen bench prints only the skip current, so the charge per
event was read from the same run as the mean supply current while it pumps
two periods in three (0.90 uA from 15.1 to 20.1 us, 14 events), less the
skip current.

Where the power goes
--------------------

Charge redistribution in stage 2 is the largest loss. Skip regulation holds
V+ at 3.0 V while each stage-2 transfer starts from 2 VMID = 4.15 V, so more
than a quarter of the 213 uW that stage 2 takes is lost in its switches. The stretch
goal of 55 % would need a lower VMID in regulation, for example by skipping
stage-1 half-cycles on a second comparator that watches VMID, as the plan
allows for the stage-2 stress.

Check of the split
------------------

A diagnosis run of the same deck with a 0 V source in series with the core's
VDD pin (schematic, typical, 50 uA, run by hand on 25 December 2026) finished
and gave a window of the same length with 54.75 % efficiency. The core drew
108.45 uA from VDD, the stage-1 top-plate charge less the diode leakage back
into VDD. The items above predict 109.49 uA, so stage 1 returns about 2.0 %
of its charge in regulation rather than the 2.95 % of the core bench. The
drivers, clock and comparator together drew 120.98 uA, where the items
predict 117.3 uA. The two differences partly cancel in the sum. Five other
probe sets (the drivers' VDD pin alone; the comparator, logic, clock
generator and divider; all VDD pins at once; the core and divider with and
without the clock generator) stopped with "timestep too small" between 0.88 and 9.39 us, before
their windows, and a probe on the drivers' VMID pin stopped the run at its
operating point. That is the behaviour of ``doc/failures/numerics.rst``.
