Bench times
===========

The table gives the wall time of each bench in CI run d1df53f on eight cores,
from the start of each run to its last log line, summed over the runs of the
bench. Eight runs shared the eight cores most of the time, one ngspice thread
each, so a run's wall time is close to the core time it took. The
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
     - 106
     - 1,579 s (ss, 0 uA)
     - 16 to 124 us
   * - offset
     - 40
     - 52
     - 94 s
     - about 10 us, comparator, clock generator and divider
   * - hold
     - 8
     - 48
     - 1,014 s
     - 16 us
   * - startup
     - 3
     - 36
     - 891 s (ss)
     - 40 to 55 us
   * - calibration
     - 3
     - 22
     - 451 s
     - 5.8 us, logic as kit cells
   * - step
     - 3
     - 14
     - 277 s
     - 17 us
   * - model
     - 1
     - 7
     - 402 s
     - the whole circuit for 20 us beside the block runs, two ngspice runs at a time, so about twice the minutes of one core
   * - core, comparator, comparator_noise, tap_charge
     - 13
     - 18
     -
     - block benches
   * - flow, calsar, calsar_reset
     - 3
     - 2
     -
     -

Without load the regulation runs are the longest, because two whole skip
periods after the settling events need 124 us at ss (skip periods of 27 to
40 us) and 116 us at tt. The whole-circuit runs take 11 to 17 s of one core a
simulated microsecond, about 350 time points per clock period, of which the
grid forces about 300.

The whole ``.ci/run`` took 51 minutes of wall time and 326
core-minutes (user time), against the 200 core-minutes that it should stay
near, so that it lands within 120 minutes on a machine with two cores. It
does not yet. The offset bench's 40 samples and the no-load regulation runs
take a third of it together, and ``signoff/pending`` lists the overrun
(ci_core_minutes).

CI run 5a3b98e simulated the extracted comparator in every bench and was
stopped after 73 minutes (``doc/failures/comparator.rst``). Its runs that
finished took: start-up 1,293 s (ff) to 1,885 s (ss); regulation with load
628 to 1,147 s; regulation without load 1,860 s (ff) to 3,259 s (ss); offset
samples 150 to 610 s, some running past 14 minutes. Other processes shared
the cores during part of that run, so these times are rough.
