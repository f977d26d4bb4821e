Regulator model failures
========================

These notes record where the real-number model in ``model/`` did not follow
the transistors, or where its bench could not run, and what was changed. The
transistor figures come from the schematic at typical.

VMID too low with the stage-1 capacitor taken off after its share
-----------------------------------------------------------------

The first model let the delivering stage-1 capacitor share its charge with
the VMID reservoir once per event, and then took stage 2's refill and driver
charge from the 200 pF reservoir alone. Pumping every half-cycle it gave VMID
105 mV below the core bench at 51 uA and 212 mV below at 100 uA, and no
switch resistance could close the gap. In the circuit the delivering
capacitor stays on VMID through its PMOS for the whole half-cycle, so it
carries its share of what stage 2 draws. The model now splits every draw on
VMID between the reservoir and that capacitor, and the fit meets VMID within
10 mV at 51 uA and 1 mV at 100 uA.

Switch resistance with no effect
--------------------------------

With each transfer settling over a whole period, the time constants of the
drawn switches (about 15 ns for stage 1 and 25 ns for stage 2) leave no
charge behind, so the fit's first derivatives were zero at its start values
of 150 ohm and 1.5 kohm. The resistances stayed there, and the open-loop V+ at
100 uA came out 270 mV above the core bench. The fit now starts from 500 ohm
and 5 kohm and lands near 470 ohm and 1.9 kohm. In the core runs the top
plates still end each transfer within 2 mV of VMID and V+, so these values
are effective output resistances of the stages, which hold losses that the
model has no other term for, and not the resistances of the switches.

Core run stopped at its initial point
-------------------------------------

A core run at 51 uA started from VMID 2.248 V and V+ 3.806 V stopped at its
initial time point with "timestep too small" in the isolation diode of the
stage-1 well, while starts a few tens of millivolts away ran normally. This
is the PSP convergence problem of ``doc/failures/numerics.rst``. Each core
run of the model bench now has two more starts (10 mV lower, then the core
bench's own levels), tried in turn, and the bench fails if all three stop.

The core bench has since replaced its ``.ic`` start with levels held through
100 ohm until 100 ns before pumping and a first guess for every inner node
of the drivers. Its operating point then converged without gmin or source
stepping at tt, ss_1v08_0c and ff_1v32_70c, in the start-up case too, and in
both core runs of the ``model`` bench (``signoff sim`` of ``core`` and of
``model``, 25 December 2026, schematic). The other starts stay for stops
during the transient.

Trip point taken between the comparator pins
--------------------------------------------

With the comparator's trip point from the comparator bench, which measures it
between the input pins, and TAP taken as 0.19927 V+, the model's mean V+ at
50 uA came out 3.0137 V against 2.9967 V on the whole circuit (17 mV high).
In the whole-circuit run the comparator pumped at V+ = 2.9957 V and skipped at
2.9970 V, while the model put the trip point at 3.0123 V. The pins are not
the sources: TAP sits behind 480 kohm and VREF behind 10 kohm, and both carry
small DC shifts from the sampling switches, which the search with CAL high
never sees. Measured from V+ / 5 to the VREF source, the trip point at code
31 lies 0.85 mV lower. The model bench now runs the comparator deck a second
time with that input, and the model takes the regulation path from it and
the calibration path from the pins. The model's mean V+ is now 2.9994 V,
2.7 mV above the transistors.

Planted fault with the stage-2 capacitors at half value
-------------------------------------------------------

The planted circuit fault that should move a figure of the model was tried
with both stage-2 flying capacitors drawn at 12.5 pF (``signoff sim`` of the
bench without its whole-circuit run, 25 December 2026, schematic). At
typical the fit moved the stage-2 resistance from 1.95 to 10.2 kohm, the
model's open-loop V+ at 51 uA from 3.85 to 3.42 V and its efficiency at
50 uA from 54.6 to 51.8 %, but every one of these still meets a limit that
the design can state, so no row catches the fault there. At the slow corner,
where the headroom budget of 3.3 V would catch it, the core runs of the
faulty circuit stopped with "timestep too small" from all three starts, and
the correct circuit gave 3.302 V, only 2 mV above the budget, because the
fit misses the core run at 51 uA by 17 mV. Neither is a catch, so the fault
stays listed in ``signoff/pending``.

The fault now planted is a divider whose units are typed 8.64 um long in
place of 864 um. It moves the fitted divider unit from 612 kohm to 6.2 kohm,
and the model at typical then gives 18.4 % efficiency and 2.656 V at 50 uA,
so rows ``model_efficiency`` and ``model_vplus`` both fail, while the correct
circuit gives 54.56 % and 2.999 V (``signoff sim`` of the former
blocks-only bench ``model_fit`` on 25 December 2026).

Planted divider fault with the whole circuit in the same bench
--------------------------------------------------------------

Once the blocks-only bench was merged into ``model``, the divider fault was
planted again in a copy of the project (``patch -p1``, ``make all``, then
``signoff sim signoff/kawa_boost.toml model --corner tt``, 25 December 2026,
model and schematic). The fit gave a divider unit of 6.20 kohm, and the model
printed 18.71 % efficiency and 2.671 V at 50 uA before the whole circuit
ended. The whole circuit ran to its end, but with about 100 uA more on V+ the
pump did not hold it, and V+ fell by 48.3 mV between the two halves of the
record, so ``meas/regulation.py`` took no record. The bench then exited with
a non-zero status, and signoff judged none of its figures, which is no
catch.

A record that ``meas/regulation.py`` refuses is a finding about the circuit
and not a failed simulation, so the bench now prints no ``error_mv`` in that
case and exits normally. Row ``model_error`` then fails as unmeasured, and
the model's own rows are judged. In the same copy the bench exited normally,
and ``model_efficiency`` (18.71 % against at least 45 %) and ``model_vplus``
(2.671 V against 2.88 to 3.12 V) both failed. A whole-circuit run that
ngspice stops still ends the bench with a non-zero status.

Divider ratio read during the body-capacitance mode
---------------------------------------------------

The divider deck of the model bench ramped V+ to 3.0 V in 1 us and averaged
TAP from 15 to 20 us. The rhigh bodies leave the string a mode of about
5 us, so TAP had not settled there. On the netlist of the ``model`` run at
typical (25 December 2026, schematic), that deck gave a ratio of 0.199268 and
a unit of 612.03 kohm, and a DC operating point of the same netlist gives
0.199999 and 612.08 kohm. The deck now takes both from the operating point.

Planted fault aimed at the core bench
-------------------------------------

A first circuit fault for a block bench put the bodies of the stage-1 refill
NMOS on VSS, which should take the refill overdrive at slow below 0.1 V. With
it the core bench at ss_1v08_0c stopped with "timestep too small" at 4.8 us,
and its start-up run at 37.6 us (``signoff sim`` on 25 December 2026,
schematic), so the row failed without a measurement. The fault was dropped,
and the comparator fault ``msb_group_half``, which the comparator bench
measures (-12.9 / +13.3 mV range at slow), took its place. With the
segmented DAC that fault became ``segment_lines_swapped``.

Co-simulated logic not found from a path with capitals
------------------------------------------------------

In the first CI run of the co-simulated benches the model bench's own
whole-circuit run never calibrated, and ran to its 150 us limit. ngspice
lowercases the strings of a model card, so the Icarus program that the bench
named by its absolute path (``/work/ci.otbV/...``) was not found, and
``d_cosim`` went on with no inputs and no outputs after a warning. signoff's
own decks name the program by a lowercase link in the run folder, so only
the model bench, which writes its decks itself, met this. It now links the
program into its run folder under a lowercase name and names the link, and
the regulation deck quits once CAL_DONE is 40 CLK periods late.
