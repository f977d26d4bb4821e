Seconds per simulated microsecond
=================================

Measured on this machine with ngspice 45, one thread a run, schematic
netlists, calsar as its kit cells in the whole-circuit decks, and the
options of ``benches/fixture.inc`` (gear, reltol 1e-4, chgtol 1e-15,
rshunt 1e12) unless a line says otherwise. Eight to ten runs shared the
eight cores, as they do in CI.

.. list-table::
   :header-rows: 1

   * - Bench, span
     - Corner
     - Wall time
     - s per us
     - Time points per us
   * - startup, 0 to 40 us (ramp, calibration, pumping, regulation at 20 uA)
     - tt
     - 4,416 s
     - 110
     - 410 in the ramp, 1,710 calibrating, 2,720 pumping, 1,730 regulating
   * - startup, 0 to 40 us
     - ff_1v32_70c
     - 3,989 s
     - 100
     - 450, 1,680, 2,650, 1,480
   * - calibration only, 0.56 to 3 us after a 0.3 us ramp
     - tt
     - 350 s for 3 us
     - 117
     - 1,000 accepted, 420 rejected; 88% of the time in device evaluation
   * - offset, 9.75 us by bisection (comparator, clock generator and
       divider, logic as RTL), one sample without mismatch, two runs
       sharing the cores
     - ss_1v08_0c
     - 121 s
     - 12.4
     -
   * - offset, 19.5 us of staircases as before, same conditions
     - ss_1v08_0c
     - 201 s
     - 10.3
     -
   * - 17 kit flip-flops and inverters, 8 us (numerics proxy)
     - all three
     - 36 s with ngspice's defaults, 75 s with the fixture's options
     -
     -

A start-up that settles by 30 us therefore costs about 50 minutes of one
core, and the locked rows at their corners, loads and samples need about 360
simulated microseconds of the whole circuit, about 600 core-minutes. The
whole-circuit decks stop with "timestep too small" long before that
(``doc/failures/numerics.rst``), so the time that CI spends on them is what
``.ci/run`` prints last.

In CI run 0f41013 the two configurations took 96 minutes on eight cores.
The drawn comparator's configuration (DRC, LVS, extraction, the comparator
bench at three corners and the layout fault) took about 5 minutes. In the
whole-circuit set, 16 of the 23 runs stopped with "timestep too small", most
of them early, and the last run that ended normally (the step at typical)
ended 53 minutes after the start. One hold sample, stopped at its initial
point, looped until its 60-minute limit and set the total. The whole sign-off
is therefore still well above the 200 core-minutes it should take, and above
the 30 minutes that CI aims at, whenever the whole-circuit runs go far.

In CI run 6248478 the whole ``.ci/run`` took 62 minutes on eight cores. The
models configuration's rows took 53 minutes (3,191 s), and its three planted
faults 3.5 minutes. The ``model`` bench ran for 18 minutes on two cores (its
whole-circuit run at typical and 50 uA on one, the block runs on the other),
``model_fit`` for about 5 minutes, the stock flow of the calibration logic
for about 80 s and the logic testbench for about 15 s. The same run on the
machine that lands the project took 77 minutes for the commit before the
model and the flow were added, so that machine is slower than this one, and
the sign-off is still above the 200 core-minutes and the 30 minutes that it
should take.
