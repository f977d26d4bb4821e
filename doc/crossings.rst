Block benches at the crossings
==============================

The signed-off corners pair each MOS extreme with one extreme of the supply,
the temperature and the passives. Slow MOS come with 1.08 V, 0 C, high
resistance and the smallest MIM capacitance, and fast MOS with 1.32 V, 70 C,
low resistance and the largest MIM capacitance. The specification allows the
other combinations as well, so the block benches also run at the crossings
below. Every figure on this page comes from the schematic.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - res
     - cap
     - hbt
   * - ss_1v08_0c
     - ss
     - 1.08 V
     - 0 C
     - wcs
     - bcs
     - wcs
   * - ff_1v08_70c
     - ff
     - 1.08 V
     - 70 C
     - bcs
     - wcs
     - bcs
   * - ss_1v08_0c_rbcs_cwcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
     - wcs
     - wcs
   * - ff_1v32_70c_rwcs_cbcs
     - ff
     - 1.32 V
     - 70 C
     - wcs
     - bcs
     - bcs

The first is the signed-off slow corner, repeated here so that the tables
have a reference. The second is fast and hot at the lowest supply. The last
two set each MOS extreme against the opposite extreme of the resistors and
the MIM capacitors. Every crossing uses VREF = 0.6 V and CLK at 4 MHz. The
bipolar section follows the MOS, and no block uses a bipolar device.

Running the crossings
---------------------

The crossings are a sign-off configuration of their own,
``flow/crossings.toml``, outside ``signoff/`` so that CI does not run it. It
lists the four corners, the four block benches and the block rows
core_headroom, core_overdrive, core_reverse_charge, comparator_lsb,
comparator_range_low, comparator_range_high and comparator_decision, with
the limits of the sign-off rows but at every crossing. The budgets of the
drivers and the clock generator are stretch rows, which are printed and gate
nothing. Run it with::

    make crossings

which draws the comparator and calls
``signoff run flow/crossings.toml -j 2``. It runs 16 simulations,
two at a time with one ngspice thread each, in about 10 minutes. Each run has
its own folder ``build/signoff/crossings/spec/BENCH/CORNER/``, and its
``run.sp`` begins with the header that signoff writes for the corner: the
kit's ``.lib`` sections (for example ``mos_ss``, ``res_bcs`` and ``cap_wcs``
at ss_1v08_0c_rbcs_cwcs), the temperature and the parameters vdd, vref and
fclk. The rows are in ``build/signoff/crossings/spec/table.md`` and
``values.csv``.

The clkgen and lsdrv benches set the whole-circuit options (gear,
reltol 1e-4, chgtol 1e-15). With ngspice's defaults the clkgen runs at both
slow crossings stopped with "timestep too small" when pumping started at
15.25 us, and at ff_1v08_70c one latch node of the logic-clock gate collapsed
for a single time point and put a 0.5 ns pulse on CKL after calibration was
done. With the options the clkgen runs at every crossing give the same edge
counts and no CKL pulse. Without them the lsdrv run at ss_1v08_0c_rbcs_cwcs
stopped at the VMID step at 4.25 us.

Results
-------

The figures below come from one run of ``make crossings`` on 25 December
2026, 05:52 to 06:01 UTC, on commit 1740ed6 with the working tree of that
day. The comparator was its schematic of that day, before the DAC was
segmented and the cell redrawn, with wire estimates, and the clkgen and lsdrv
benches carry the options above. ``flow/crossings.toml`` now simulates the
extracted comparator, and these figures have not been run again on it. Every block is the
schematic, with no layout extracted. Values in bold miss their row or
budget. The run passed all seven block rows.

Doubler core
~~~~~~~~~~~~

The core bench pumps every half-cycle at 51 uA with the lsdrv block driving.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v08_0c
     - ff_1v08_70c
     - ss_1v08_0c_rbcs_cwcs
     - ff_1v32_70c_rwcs_cbcs
   * - open-loop V+ (row: at least 3.3 V)
     - 3.355 V
     - 3.428 V
     - 3.477 V
     - 4.133 V
   * - VMID
     - 1.973 V
     - 1.989 V
     - 1.997 V
     - 2.412 V
   * - least refill overdrive (row: at least 0.1 V)
     - 0.188 V
     - 0.372 V
     - 0.211 V
     - 0.557 V
   * - reverse charge, worst stage (row: at most 15 %)
     - 2.1 %
     - 4.3 %
     - 3.1 %
     - 7.1 %
   * - stress ratio
     - 1.51
     - 1.55
     - 1.57
     - 1.52
   * - worst forward bias
     - 0.151 V
     - 0.137 V
     - 0.133 V
     - 0.161 V
   * - efficiency
     - 62.3 %
     - 57.4 %
     - 61.0 %
     - 53.3 %

The core works and meets its three rows at every crossing. The headroom is
least at the signed-off slow corner. Fast MOS at 1.08 V and 70 C give only
73 mV more, because the supply sets most of the open-loop V+.

Comparator
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v08_0c
     - ff_1v08_70c
     - ss_1v08_0c_rbcs_cwcs
     - ff_1v32_70c_rwcs_cbcs
   * - offset at code 100000
     - 0.83 mV
     - 1.25 mV
     - 0.87 mV
     - 1.13 mV
   * - trip at 000000 (row: at most -16 mV)
     - -17.9 mV
     - -30.1 mV
     - -17.9 mV
     - -27.3 mV
   * - trip at 111111 (row: at least 16 mV)
     - 18.4 mV
     - 32.1 mV
     - 18.7 mV
     - 29.0 mV
   * - LSB (row: at most 1 mV)
     - 0.576 mV
     - 0.987 mV
     - 0.581 mV
     - 0.894 mV
   * - widest search bracket
     - 0.77 mV
     - 0.32 mV
     - 0.65 mV
     - 0.51 mV
   * - decision for 0.5 mV (row: at most 40 ns)
     - 19.9 ns
     - 15.3 ns
     - 18.5 ns
     - 15.9 ns
   * - supply current
     - 0.72 uA
     - 0.98 uA
     - 0.72 uA
     - 1.40 uA

The comparator decides at every crossing, its trip search closes to within
0.77 mV everywhere, and it meets its four rows. The margin that matters is
the LSB at ff_1v08_70c, fast MOS at the lowest supply. At 0.987 mV it is the
largest of all corners, 13 uV below the row and above the 0.894 mV of the
fast crossing at 1.32 V. The LSB spreads by a factor of 1.7 from slow to
ff_1v08_70c. The range at slow needs an LSB of about 16 mV / 31.5 = 0.51 mV
or more there, and the LSB row then allows at most about 0.58 mV at slow, so
check ff_1v08_70c whenever you move the LSB.

The bare comparator schematic, without its wire estimates, misses the
range at both slow crossings (-13.6 mV and 13.9 mV at ss_1v08_0c). That
case, and what the drain capacitance does to the LSB, is in
``doc/failures/comparator.rst``.

Level shifters and drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~

The lsdrv bench drives the doubler core with VMID and V+ held by sources. They
sit at the regulated levels up to 4 us, at VMID = VDD - 0.4 V up to 6 us, and
at VMID = 2 x VDD after that.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v08_0c
     - ff_1v08_70c
     - ss_1v08_0c_rbcs_cwcs
     - ff_1v32_70c_rwcs_cbcs
   * - crossing gap, stage 1 (budget 2 ns)
     - 0.085 ns
     - 0.063 ns
     - 0.085 ns
     - 0.050 ns
   * - crossing gap, stage 2 (budget 2 ns)
     - 0.068 ns
     - 0.004 ns
     - 0.068 ns
     - 0.362 ns
   * - B2 edge, 10 to 90 % (budget 80 ns)
     - 23.1 ns
     - 24.1 ns
     - 28.2 ns
     - 23.6 ns
   * - top plates above V+ (budget 0.4 V)
     - 0.229 V
     - 0.199 V
     - 0.231 V
     - 0.259 V
   * - top plates below VMID (budget 0.4 V)
     - 0.160 V
     - 0.161 V
     - 0.160 V
     - 0.241 V
   * - above V+, VMID = 2 x VDD
     - 0.304 V
     - 0.248 V
     - 0.305 V
     - 0.320 V
   * - below VMID, VMID = 2 x VDD
     - 0.254 V
     - 0.222 V
     - 0.254 V
     - 0.306 V
   * - stress ratio in regulation (limit 2.0)
     - 1.92
     - 1.89
     - 1.92
     - 1.79
   * - stress ratio, VMID = 2 x VDD
     - 2.11
     - 2.09
     - 2.11
     - 2.11
   * - swings at VMID = VDD - 0.4 V
     - **no**
     - **no**
     - **no**
     - yes
   * - swings at VMID = 2 x VDD
     - yes
     - yes
     - yes
     - yes

The drivers meet their crossing, edge and top-plate budgets at every
crossing. At 1.08 V the stage-2 outputs do not swing at VMID = 0.68 V with
either MOS extreme, so the open item of ``doc/failures/lsdrv.rst`` reaches
beyond the slow corner to ff_1v08_70c. They swing at 1.32 V. The stress
ratio over the lsdrv nets exceeds 2.0 only in the bench's VMID = 2 x VDD
case. That VMID lies above the one that the core reaches even without
regulation, which is at most 2.41 V at the crossings.

Clock generator
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v08_0c
     - ff_1v08_70c
     - ss_1v08_0c_rbcs_cwcs
     - ff_1v32_70c_rwcs_cbcs
   * - P1 edges while pumping
     - 14
     - 14
     - 14
     - 14
   * - CKL edges after calibration
     - 0
     - 0
     - 0
     - 0
   * - P1 and P2 skew at the first edge
     - 130 ps
     - 80 ps
     - 130 ps
     - 50 ps
   * - supply current, every half-cycle skipped (budget 1 uA)
     - 0.43 uA
     - 0.53 uA
     - 0.43 uA
     - 0.73 uA

The clock generator works at every crossing. It toggles on each pumped
half-cycle, holds the logic clock after calibration and stays within its
1 uA budget while every half-cycle is skipped. Its only passives are wiring
estimates, so the two slow crossings give the same figures.
