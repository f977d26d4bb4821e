Comparator noise
================

The comparator decides once per CLK period on the voltages that its input
switches leave on the StrongARM gates. Two kinds of noise reach a decision.
The input switches freeze their noise on the gate capacitance when they open
(sampled noise). The input pair, the trim fingers, the tail and the latch
NMOS then add channel noise, which the drains integrate until the latch
regenerates (integration noise). ngspice devices make no noise in a
transient, so both parts are estimated from ``.noise`` in
``benches/comparator_noise.sp``. The figures are estimates, and the bench
prints them as such.

Running the bench
-----------------

The bench is listed as ``comparator_noise`` in ``signoff/kawa_boost.toml``.
Run it at the slow corner with::

    signoff sim signoff/kawa_boost.toml comparator_noise --corner ss_1v08_0c

It takes about 15 s on one core. Do not run it with KLU, because KLU breaks
``.noise``.

How the estimate is made
------------------------

The bench includes ``cells/comparator.spice`` at trim code 100000, with CAL
low and INP and INN at VREF = 0.6 V.

1. Two clock cycles are simulated with INP 0.5 mV above INN. The integration
   time t_int is taken from the second decision, from the StrongARM clock at
   half supply to the first output 0.3 V below VDD, where the latch PMOS
   begin to regenerate. The first decision starts with the tail node at its
   DC level and takes twice as long, so it is not used.
2. The integration phase is held at a DC operating point. CKC stays low, the
   StrongARM clock node is forced high, both outputs are held at VDD and the
   gates are driven at VREF. The pair then carries the whole tail current
   into the drains through the latch NMOS, as it does until an output leaves
   its reset level. ``.noise`` runs from the positive gate to the
   differential current into the held outputs.
3. The input-referred density is weighted with sinc²(π f t_int) and
   integrated from 1 kHz to 10 GHz. For white noise this weighting is an
   equivalent noise bandwidth of 1/(2 t_int).
4. With the clock low, as when the switches open, ``.noise`` integrates the
   differential noise on the two gates from 1 kHz to 100 GHz. The charge
   frozen at that moment is read on the gate capacitance of the integration
   phase, so the voltage is scaled by C_track/C_int. Both capacitances are
   measured with a current probe at 10 GHz, where the switch resistance is
   far above the reactance of the gate.
5. The two parts add as a root sum of squares into ``noise_uv``.
   ``noise_share_pct`` is the linear share of 3 sigma in the 3 mV calibrated
   offset budget, 3 × noise_uv / 3 mV in percent.

Results
-------

The figures below come from ``signoff sim signoff/kawa_boost.toml
comparator_noise --corner ss_1v08_0c`` on 25 December 2026 at 06:03 UTC, on
commit 1740ed6 with the working tree of that day, in ngspice 45. The
comparator is the schematic of that day, before the DAC was segmented and the
cell redrawn, with its wire estimates, as ``signoff/kawa_boost.toml``
simulated it then, at ss_1v08_0c (slow MOS, 1.08 V, 0 C).

On the present schematic, with the segmented DAC and the 2 um input switches
(CI run 8516eb2, row comparator_noise, printed), the same bench gives an
integration time of 4.58 ns and a tail current of 63.1 uA, gate
capacitances of 338 fF tracking and 468 fF integrating, 55 uV of
integration noise, 194 uV on the gates while tracking and 140 uV sampled,
150 uV rms in all, or 15 % of the 3 mV budget at three sigma. The larger
gates of the segmented DAC lower the sampled noise. The table below keeps
the figures of 25 December 2026.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Printed as
   * - integration time t_int
     - 12.3 ns
     - ``tint_ns``
   * - equivalent noise bandwidth 1/(2 t_int)
     - 40.8 MHz
     - ``enbw_mhz``
   * - tail current in the integration phase
     - 7.04 uA
     - ``itail_ua``
   * - input-referred density at 41 MHz
     - 12.9 nV/√Hz
     - ``density_nv``
   * - integration noise
     - 90 uV rms
     - ``integration_uv``
   * - gate capacitance, tracking
     - 70.8 fF
     - ``c_track_ff``
   * - gate capacitance, integrating
     - 78.4 fF
     - ``c_int_ff``
   * - noise on the gates while tracking
     - 417 uV rms
     - ``track_uv``
   * - sampled noise, read while integrating
     - 377 uV rms
     - ``sampled_uv``
   * - total input-referred noise (estimate)
     - 387 uV rms
     - ``noise_uv``
   * - 3 sigma as a share of the 3 mV budget
     - 39 %
     - ``noise_share_pct``

The sampled noise dominates. Each gate node holds only about 71 fF, and
2kT/C alone would give 326 uV across the two gates at 0 C. The kit models
give 417 uV. At tt and ff_1v32_70c the same bench gives a total of 353 uV
and 360 uV (35 % and 36 % of the budget). The integration noise is small
because the pair runs in weak inversion, where its gm for a given current is
highest.

With 3 sigma of about 1.16 mV, noise takes about 39 % of the 3 mV calibrated
offset budget at slow. The offset bench cannot show this, because its
transient is noiseless. Each search decision of the calibration sees this
noise, and the majority of three decisions on the last two bits reduces it
for those bits only. More capacitance on the gate nodes is the direct way to
lower it. Four times the capacitance halves the sampled noise, but slows the
tracking through the switches and draws more charge from TAP every cycle.

What the estimate leaves out
----------------------------

- The tail current changes during the decision. The DC point carries the
  steady tail current (7.0 uA), while the discharge of the tail node adds
  current at the start. Less current gives a higher input-referred density,
  so the integration figure errs high.
- Charge injection and clock feedthrough of the input switches are
  deterministic and appear as offset. Jitter of the switch opening is not
  modelled.
- Noise at TAP from the divider (480 kohm behind about 10 pF) and any noise on
  VREF, which comes from outside the block. Most of the divider noise lies
  far below the tracking bandwidth and acts as slow drift.
- Noise below 1 kHz, which drifts over thousands of decisions and acts as
  offset.
- Noise added during regeneration, which is divided by the gain of the
  integration.
- Mismatch and layout parasitics. The figures are from the schematic at the
  slow corner only.
