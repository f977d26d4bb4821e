Seconds per simulated microsecond
=================================

Measured on this machine, one ngspice thread a run, schematic netlists, with
the options of ``benches/fixture.inc`` (gear, reltol 1e-4, chgtol 1e-15,
rshunt 1e12) unless a line says otherwise.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Logic as
     - Simulated
     - Wall time
     - s per us
     - Run
   * - startup
     - tt
     - kit cells
     - 35.9 us, then "timestep too small"
     - 37 min
     - 62
     - ``signoff sim ... startup --corner tt``, 90 us deck
   * - regulation
     - tt, 50 uA
     - RTL (d_cosim)
     - 60 us
     - 1,256 s
     - 21
     - ``signoff sim ... regulation --corner tt --at iload=5e-05``, 60 us deck
   * - calsar alone
     - tt
     - kit cells
     - clocked at 4 MHz
     -
     - 10
     - block run of the gate netlist
   * - offset
     - ss_1v08_0c
     - RTL (d_cosim)
     - 22.75 us
     - 152 s
     - 6.7
     - ``signoff sim ... offset --corner ss_1v08_0c``, own options
       (abstol 1e-11, vntol 1e-5, tmax 1 ns)

The plan's aim was 10 core-minutes for a startup run and 6 to 12 for a
regulation run. The whole-circuit runs are 4 to 6 times slower than that, so
their lengths were cut (``doc/failures/numerics.rst``). The run time of the
whole sign-off is what ``.ci/run`` prints last.
