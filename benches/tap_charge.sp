TAP charge testbench: charge and DC shift at TAP from the clocked comparator

.include cells/divider.spice
.include cells/comparator.spice

* the comparator bench's options
.options method=gear reltol=1e-4 chgtol=1e-15 abstol=1e-11 vntol=1e-5

* timing and windows
* Each window is whole periods and ends 20 ns before a CKC rising edge, late
* in the tracking half, where TAP is sampled. TAP settles behind 480 kohm and
* about 10 pF, so each shift over the last window is compared with the one
* before.
.param tper={1/fclk}
.param tfirst=0.5u
.param nstrong=4
.param nweak=12
.param nsettle=16
.param nwindow=8
.param t_strong={tfirst - 21n + nstrong*tper}
.param t_release={tfirst - 21n + nweak*tper}
.param twindow={nwindow*tper}
.param tto={tfirst - 21n + (nsettle + 2*nwindow)*tper}
.param tfrom={tto - twindow}
.param tbefore={tfrom - twindow}
.csparam nwindow={nwindow}
.csparam tper={tper}
.csparam tto={tto}
.csparam tfrom={tfrom}
.csparam tbefore={tbefore}
.csparam tstop={tto + 10n}
.csparam vdd_run={vdd}

* V+ 50 mV above and below 3.0 V, so one comparator skips and the other
* pumps in every period
.param vplus_skip={5*vref + 50m}
.param vplus_pump={5*vref - 50m}

* supply, clock, reference and CAL
* The supply is on at the operating point, so INP tracks TAP from the start
* and draws no charge at power-up.
vsup vdd 0 {vdd}
vckc ckc_source 0 pulse(0 {vdd} {tfirst - 1n} 2n 2n {tper/2 - 2n} {tper})
rckc ckc_source ckc 1k
vref ref_source 0 {vref}
vcal cal 0 0

* trim code 100000
vt5 t5_source 0 {vdd}
rt5 t5_source t5 1k
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* skipping comparator on its divider
* V+ has 1 nF behind 10 ohm, and a 0 V source carries the current into INP.
* A copy of that current charges 10 fF from t = 0 on, whose voltage counts
* the charge with the integration of the transient itself. Integrating the
* sampled current afterwards errs by about 1% of the 15 fC that flows each way
* in a period, more than the net charge.
* TAP is held at the unloaded level through 100 ohm for the first four
* periods, because the first decision after the operating point draws about
* 10 fC once. In the regulator that charge comes from VREF, since CAL is high
* while the comparator starts. Through 100 kohm for eight more periods, the
* ripple of the sampling forms while its mean stays at the unloaded level.
vplus_skip plus_skip_source 0 {vplus_skip}
rplus_skip plus_skip_source plus_skip 10
cplus_skip plus_skip 0 1n
xdivider_skip plus_skip 0 tap_skip divider
vprobe_skip tap_skip inp_skip 0
bhold_skip tap_skip 0 i=(v(tap_skip) - v(tap_free_skip))*(min(1, max(0, ({t_strong} - time)/10n))/100
+ + min(1, max(0, ({t_release} - time)/10n))/1e5)
bcount_skip 0 count_skip i=(time > 0 ? i(vprobe_skip) : 0)
ccount_skip count_skip 0 10f
rcount_skip count_skip 0 1e15
rref_skip ref_source inn_skip 10k
xskip vdd 0 inp_skip inn_skip ckc cal t5 t4 t3 t2 t1 t0 dec_skip comparator
xload_skip_n load_skip dec_skip 0 0 sg13_lv_nmos w=0.74u l=0.13u
xload_skip_p load_skip dec_skip vdd vdd sg13_lv_pmos w=1.12u l=0.13u
cload_skip dec_skip 0 5f

* pumping comparator on its divider
vplus_pump plus_pump_source 0 {vplus_pump}
rplus_pump plus_pump_source plus_pump 10
cplus_pump plus_pump 0 1n
xdivider_pump plus_pump 0 tap_pump divider
vprobe_pump tap_pump inp_pump 0
bhold_pump tap_pump 0 i=(v(tap_pump) - v(tap_free_pump))*(min(1, max(0, ({t_strong} - time)/10n))/100
+ + min(1, max(0, ({t_release} - time)/10n))/1e5)
bcount_pump 0 count_pump i=(time > 0 ? i(vprobe_pump) : 0)
ccount_pump count_pump 0 10f
rcount_pump count_pump 0 1e15
rref_pump ref_source inn_pump 10k
xpump vdd 0 inp_pump inn_pump ckc cal t5 t4 t3 t2 t1 t0 dec_pump comparator
xload_pump_n load_pump dec_pump 0 0 sg13_lv_nmos w=0.74u l=0.13u
xload_pump_p load_pump dec_pump vdd vdd sg13_lv_pmos w=1.12u l=0.13u
cload_pump dec_pump 0 5f

* the same dividers unloaded
vfree_skip free_skip_source 0 {vplus_skip}
rfree_skip free_skip_source free_skip 10
cfree_skip free_skip 0 1n
xfree_skip free_skip 0 tap_free_skip divider
vfree_pump free_pump_source 0 {vplus_pump}
rfree_pump free_pump_source free_pump 10
cfree_pump free_pump 0 1n
xfree_pump free_pump 0 tap_free_pump divider

.control
save v(tap_skip) v(tap_pump) v(tap_free_skip) v(tap_free_pump) v(free_skip) v(free_pump)
save v(count_skip) v(count_pump) v(dec_skip) v(dec_pump)
tran 1n $&tstop 0 2n
* a run stopped short gives no figure
let t_now = 0
let t_now = time[length(time) - 1]
if t_now lt tstop - 1n
  echo "tap_charge: transient stopped at $&t_now s, no figures"
  quit 1
end

foreach case skip pump

* charge into INP over the last window
  meas tran m_count_from find v(count_$case) at=$&tfrom
  meas tran m_count_to find v(count_$case) at=$&tto
  let m_charge = (m_count_to - m_count_from)*10e-15
  let charge_$case = m_charge/nwindow*1e15
  let current_$case = m_charge/(tto - tfrom)*1e9

* shift of TAP against the unloaded divider, mean over the last window and
* the one before
  let shift = v(tap_$case) - v(tap_free_$case)
  meas tran m_shift avg shift from=$&tfrom to=$&tto
  meas tran m_shift_before avg shift from=$&tbefore to=$&tfrom
  meas tran m_tap_free avg v(tap_free_$case) from=$&tfrom to=$&tto
  meas tran m_plus_free avg v(free_$case) from=$&tfrom to=$&tto
  let ratio = m_tap_free/m_plus_free
  let shift_$case = m_shift*1e3
  let shift_vplus_$case = m_shift/ratio*1e3
  let settle_$case = (m_shift - m_shift_before)*1e6

* the same where TAP is sampled, late in each tracking half
  let sampled = 0
  let sampled_before = 0
  let k = 0
  while k < nwindow
    let t_sample = tto - k*tper
    meas tran m_sample find shift at=$&t_sample
    let sampled = sampled + m_sample/nwindow
    let t_sample = tfrom - k*tper
    meas tran m_sample find shift at=$&t_sample
    let sampled_before = sampled_before + m_sample/nwindow
    let k = k + 1
  end
  let sampled_$case = sampled*1e3
  let sampled_vplus_$case = sampled/ratio*1e3
  let sampled_settle_$case = (sampled - sampled_before)*1e6

* share of the window with DEC high
  meas tran m_dec avg v(dec_$case) from=$&tfrom to=$&tto
  let dec_$case = m_dec/vdd_run
  unlet m_count_from m_count_to m_charge m_shift m_shift_before m_tap_free m_plus_free m_dec m_sample
end

echo "skip_charge_fc = $&charge_skip"
echo "skip_current_na = $&current_skip"
echo "skip_mean_shift_mv = $&shift_skip"
echo "skip_mean_vplus_mv = $&shift_vplus_skip"
echo "skip_mean_settle_uv = $&settle_skip"
echo "skip_sampled_shift_mv = $&sampled_skip"
echo "skip_sampled_vplus_mv = $&sampled_vplus_skip"
echo "skip_sampled_settle_uv = $&sampled_settle_skip"
echo "skip_dec_high = $&dec_skip"
echo "pump_charge_fc = $&charge_pump"
echo "pump_current_na = $&current_pump"
echo "pump_mean_shift_mv = $&shift_pump"
echo "pump_mean_vplus_mv = $&shift_vplus_pump"
echo "pump_mean_settle_uv = $&settle_pump"
echo "pump_sampled_shift_mv = $&sampled_pump"
echo "pump_sampled_vplus_mv = $&sampled_vplus_pump"
echo "pump_sampled_settle_uv = $&sampled_settle_pump"
echo "pump_dec_high = $&dec_pump"
.endc

.end
