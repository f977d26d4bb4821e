Bench times
===========

The table gives the wall time of each bench in CI run 8516eb2 on eight
cores, from the start of each run to its last log line, summed over the runs
of the bench. Eight runs shared the eight cores most of the time, one ngspice
thread each, so a run's wall time is close to the core time it took. The
whole-circuit benches run the logic in co-simulation with the breakpoint grid
of ``benches/time_grid.inc`` (``doc/failures/numerics.rst``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Longest run
     - Simulated per run
   * - regulation
     - 9
     - 169
     - 2,403 s (ss, 0 uA)
     - 23 to 124 us
   * - hold
     - 8
     - 74
     - 602 s
     - 22 us
   * - offset
     - 40
     - 71
     - 136 s
     - about 10 us, comparator, clock generator and divider
   * - startup
     - 3
     - 57
     - 1,336 s (ss)
     - 40 to 55 us
   * - calibration
     - 3
     - 34
     - 710 s
     - 5.8 us, logic as kit cells
   * - step
     - 3
     - 20
     - 404 s
     - 17 us
   * - model
     - 1
     - 10
     - 581 s
     - the whole circuit for 20 us beside the block runs, two ngspice runs at a time
   * - core, comparator, comparator_noise, tap_charge, trim_sweep
     - 21
     - 22
     -
     - block benches
   * - flow, calsar, calsar_reset
     - 3
     - 2
     -
     -

The whole ``.ci/run`` took 72 minutes 37 seconds of wall time and 474
core-minutes of user time. Its spec stage of ``signoff run
signoff/kawa_boost.toml`` took 63 minutes (3,775 s), and its runs add up to
about 458 core-minutes. Without load the
regulation runs are the longest, because two whole skip periods after the
settling events need 124 us at ss. The loaded regulation and hold runs now
record from 8 us after CAL_DONE (``doc/failures/comparator.rst``), and the
grid has a window over the assist edge of the stage-2 drivers, so the
whole-circuit runs cost about 1.6 times what they did in CI run d1df53f
(regulation 169 against 106 minutes). The calibration runs started last and
kept three cores busy for the final 12 minutes.

That is more than twice the 200 core-minutes that the sign-off should stay
near, so that it lands within 120 minutes on a machine with two cores, and
``signoff/pending`` lists it (ci_core_minutes).

An offset sample takes about 100 s of one core on the comparator schematic.
Before the segments were merged into devices of eight it took 400 to 590 s,
and on the extracted cell it takes 350 to 410 s (hand runs sharing the
cores), so the 40 samples of the extracted cell would cost about four
core-hours (``doc/failures/comparator.rst``).
