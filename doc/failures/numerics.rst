Whole-circuit simulation: design failures
=========================================

Every figure below comes from the schematic, in ngspice 45 with one thread a
run, the kit as installed (PSP 103.6 compiled for OSDI). Runs marked
*diagnosis* used a copy of a model or of a kit cell to find a cause; they
give no figure of the design, and the project never uses such a copy.

Whole-circuit runs stop with "timestep too small"
-------------------------------------------------

Cause
~~~~~

The stop is a Newton failure that ngspice cannot recover from. It happens in
four steps:

1. At a clock edge, one Newton iteration of a time step throws the nodes of
   a CMOS stage tens of volts away. The kit's PSP 103.6 has no voltage
   limiting (no ``$limit`` anywhere in its Verilog-A), so nothing holds an
   iterate near the last solution, as the built-in MOS models of ngspice do.
2. At such a bias the gate tunnelling current of PSP overflows. In a
   diagnosis build of the kit's own Verilog-A that prints each evaluation,
   ``Igcs`` reached 1e47 to 1e97 A with gate voltages of 2.7 to 80 kV, and
   the next solution was NaN.
3. A NaN passes ngspice's node convergence test, because every comparison
   with NaN is false, so the NaN solution is accepted as converged.
4. After a failed step ngspice halves the step by eight and tries again, but
   the OSDI devices take their voltages from ``CKTrhsOld``, which still holds
   the diverged or NaN iterate, while the built-in devices start from their
   predicted states. Every retry therefore fails, and the step falls below
   its minimum. The transient iteration limit is at least 100 in this
   version, so a diverging solve has time to reach the overflow.

The element that ngspice names (``douter`` of the stage-1 isolation box, or
node ``vdd``) is only the first element or node in its lists that fails its
test once everything is NaN. It carries no information about the cause.

The first divergence is in the calibration logic's kit flip-flops, both
while they are clocked and after CAL_DONE while they only hold the code. A
flip-flop's slave latch and a floating node of a transistor stack swing to
-26 V (ss, 13.38 us) or -10 V (tt, 14.13 us). A plain chain of 60 kit
inverters during the supply ramp diverges the same way at VDD = 0.5 V.

The kit model also reads a variable that it never assigns: ``Vdsat_lim`` in
the accumulation branch of the gate-channel current. Normal operation never
reaches that branch, only diverged iterates do.

Evidence
~~~~~~~~

Each line below is 30 runs: the three corners, ten phases of the clock, VDD
ramped in 1 us, EN at 2.06 us, 8 us simulated. The proxies are 1 or 17 kit
flip-flops (``sg13g2_dfrbpq_1``, each with an inverter from Q to D), the
comparator alone with its inputs 0.05 to 3 mV apart, and a chain of 60 kit
inverters. A run counts as failed when it stops before 8 us.

.. list-table::
   :header-rows: 1

   * - Options or change
     - 1 flip-flop
     - 17 flip-flops
     - Other proxy
   * - trap, reltol 1e-3 (ngspice defaults)
     - 20
     - 11
     - comparator 2, chain 13
   * - gear, reltol 1e-4, chgtol 1e-15, rshunt 1e12
     - 0
     - 0
     - comparator 0, chain 17
   * - gear, reltol 1e-4, chgtol 1e-15
     - \-
     - 0
     -
   * - gear, reltol 1e-4, chgtol 1e-14
     - \-
     - 30
     -
   * - gear, reltol 3e-4, chgtol 1e-15
     - \-
     - 12
     -
   * - gear, reltol 1e-3, chgtol 1e-15
     - \-
     - 21
     -
   * - gear, reltol 1e-3, chgtol 1e-15, trtol 1 (0.3)
     - \-
     - 7 (0)
     -
   * - trap, reltol 1e-4, chgtol 1e-15
     - \-
     - 4
     -
   * - gear, reltol 1e-3 (1e-4)
     - 12 (11)
     - \-
     -
   * - rshunt 1e12, 1e10, 1e9
     - 10, \-, 0
     - \-, 14, 11
     -
   * - abstol 1e-11, 1e-10, 1e-9
     - \-
     - 12, 10, 11
     -
   * - vntol 1e-5, 1e-4, 1e-3
     - \-
     - 11, 10, 6
     -
   * - itl4 100, gmin 1e-9 (results identical to the defaults)
     - 20, 20
     - \-
     -
   * - KLU
     - 19
     - 11
     -
   * - gear, truncation control off, fixed 1 ns (0.25 ns) step
     - \-
     - 1 (9)
     -
   * - other kit flip-flops: dfrbp_1, dfrbpq_2, sdfrbpq_1
     - \-
     - 11, 20, 20
     -
   * - *diagnosis*: gate current off (swigate 0)
     - 0
     - 0
     - chain 9
   * - *diagnosis*: gate-channel current off (iginv 0), overlap current off
     - \-
     - 1, 11
     -
   * - *diagnosis*: induced gate noise off (identical to the defaults)
     - 20
     - \-
     -
   * - *diagnosis*: the flip-flop's floating stack nodes held by 1 Gohm
     - 0
     - 11
     -

So only a time step small against every switching transient keeps the
iterates near the solution, and no option set tried makes that certain. The
tight set (gear, reltol 1e-4, chgtol 1e-15) has the best record on the
clocked proxies and is the setting of ``benches/fixture.inc``.

Whole-circuit variants
~~~~~~~~~~~~~~~~~~~~~~

Start-up deck with the 10 us ramp and EN at 12.06 us, simulated to 40 us
unless a line says otherwise. The rows marked *before* are the first cut,
with the logic clock running while EN was low.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_1v08_0c
     - ff_1v32_70c
   * - *before*, defaults
     - 12.13 us
     - 8.38 us
     - 11.63 us
   * - *before*, gear, reltol 1e-3
     - 13.00 us
     - 6.88 us
     - 11.38 us
   * - *before*, 100 pF on VDD inside the bench
     - 12.63 us
     - 6.38 us
     - 11.88 us
   * - logic clock gated by a plain NAND with EN (reset and clock edge together)
     - 12.38 us
     - 12.25 us
     - 12.13 us
   * - logic clock gated through the CLK-high latch and buffered, defaults
     - 12.63 us
     - 12.13 us
     - 12.63 us
   * - the same, tight set
     - finished
     - 17.63 us
     - finished
   * - the same, tight set, committed deck (checkpoints, code trace, load sense)
     - 15.38 us
     - 13.38 us
     - see ``doc/bench_times.rst``
   * - the same, comparator decoupling in four MIM units (CI run 0f41013)
     - 13.38 us
     - 12.50 us
     - finished, settled at 40 us
   * - the same, 1 us ramp, truncation control off, fixed 1 ns step
     - 1.56 us
     - 2.63 us
     - 2.50 us

With the tight set, the regulation deck (supply up from t = 0) stopped at
2.75 us and the step deck at 1.13 us, both at tt and during calibration.
After the comparator's decoupling capacitor was split into four units, CI run
0f41013 gave a different sample of the same process: the regulation runs at
tt and 50 uA and at ff with every load finished, tt at 0 and 25 uA stopped
at 13.64 and 6.89 us, and every ss run stopped before 7 us. Of the step runs
only tt finished, and of the eight hold samples at ss only the first. Two
runs (step at ff and hold sample 6) stopped at their initial point, in the
operating point with the pump held at its running levels by ``.ic``.
Holding the logic clock while EN is low removed every stop before EN, since
nothing else switches during the ramp. Each stop after EN is one sample of a
chaotic process: any change of the netlist, even a zero-volt current probe,
moves it.

The energy balance (``doc/energy.rst``) shows this directly. The regulation
run at typical and 50 uA finishes as it stands. With 0 V current probes in
series with block supply pins, run by hand on 25 December 2026, one probe
set of the eight run to their end finished (the core's VDD pin). Five
stopped between 0.88 and 9.39 us. Two with a probe on the drivers' VMID pin,
one of them with probes inside the core as well, stopped at their operating
point. Every set with that probe failed dynamic and true gmin stepping,
which the same deck without probes passes.

What stands
~~~~~~~~~~~

No remedy is found. The rows that rest on the whole-circuit decks stand in
``signoff/pending`` with reasons that start with 'tool:' and name the model
and the stop. The kit's later PSP release (103.8.2) changes the forward body
bias limit of the surface potential for convergence, but it is not on this
machine, and the project uses the kit as installed.

Core start-up over 64 us
~~~~~~~~~~~~~~~~~~~~~~~~

The core bench alone (no logic, no comparator) stops the same way once its
start-up runs long enough: pumping 256 half-cycles from the supply ramp at
ss_1v08_0c, it stopped at 64.3 us, on an isolation diode of stage 1
(``signoff sim`` on 25 December 2026, schematic). With 128 half-cycles it
finishes at every corner, so row core_startup judges V+ after 32 us of
pumping.

Whole-circuit runs too slow for CI
----------------------------------

With the tight set, device evaluation takes 88% of the run time: about
22 ms a Newton iteration for some 1,300 PSP devices, about 10 iterations a
time point, and 30% of the time points rejected. The circuit takes 400 to
600 time points a microsecond during the ramp, 1,700 during calibration,
2,700 while pumping and 1,500 to 1,700 in skip regulation, so 80 to 120 s a
simulated microsecond with eight runs sharing eight cores. In skip
regulation two thirds of the points fall in the 5 ns after each CLK edge.
The locked rows at their corners, loads and samples need about 360 us of
whole-circuit simulation, about 600 core-minutes, where CI has about 200.

Logic clock gated by EN
-----------------------

An EN gate on CKL by a plain NAND started the logic clock on the same edge
that released the logic's reset. Every flip-flop then saw reset release and
a clock edge together, and the runs stopped at EN. The gate is now the
latch that already held CAL_DONE: EN and CAL_DONE pass it only while CLK is
high, when the logic clock is low, so the clock can neither start nor stop
with a cut pulse. The logic's own two-stage synchronizer takes the reset
release.

Figures printed after an aborted run
------------------------------------

When the transient stopped, the first cut's control blocks still ran on the
partial waveforms and printed figures. Every whole-circuit deck now checks
the last time point against its stop time, or each checkpoint, and quits
with a message and no figure when the run fell short.

A run that stops at its initial point leaves no time vector. In CI run
0f41013 one hold sample did so, and the regulation deck's checkpoint loop
then resumed on no data until the bench's 60-minute limit, while the step
deck at ff printed the stress script's empty worst case. Each deck now sets
the last time to zero before it reads it, so such a run quits at once with no
figure (the same sample then ends after 38 s).

Deck variable named after a net
-------------------------------

The offset deck's trip search used ``let t0 = ...``, and ngspice keeps node
voltages as vectors of the same name, so the vector of net ``t0`` (trim bit
0) was overwritten before the code trace was written. The check of the
search then counted four invalid steps in a search that was correct. The
loop variable is now ``t_start``.
