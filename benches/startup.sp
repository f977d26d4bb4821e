kawa-boost start-up testbench
.include cells/kawa_boost.spice
.include cells/doubler_core.spice
.include cells/lsdrv.spice
.include cells/clkgen.spice
.include cells/divider.spice
.include cells/comparator.spice
.include build/calsar_cosim.spice
.include build/stress/pump.save

* supply ramp 10 us, EN mid-cycle at 12.06 us, 20 uA load
.param supply_start=0 ramp=10u t_en=12.06u clk_delay=125n
.param t_first=30u t_step=5u t_limit=110u
.csparam t_first={t_first}
.csparam t_step={t_step}
.csparam t_limit={t_limit}
vload load_level 0 20u
.include benches/fixture.inc

.control
* run in steps until V+ has held its level for 10 us
* At each checkpoint the cycle average over the last 10 us must lie within
* 2% of its mean, and the two halves of that window within 0.5% of each
* other. A run that reaches t_limit without settling gives no figure.
let checkpoint = t_first
let settled = 0
stop when time > $&checkpoint
tran 1n $&t_limit 0 10n
while settled eq 0
  * a run stopped at its first point has no time vector
  let t_now = 0
  let t_now = time[length(time) - 1]
  if t_now lt checkpoint - 1n
    echo "startup: transient stopped at $&t_now s, no figures"
    quit 1
  end
  echo "startup: at $&t_now s"
  let window_start = t_now - 10u
  meas tran level_all avg v(vplus) from=$&window_start to=$&t_now
  let half_start = t_now - 5u
  meas tran level_early avg v(vplus) from=$&window_start to=$&half_start
  meas tran level_late avg v(vplus) from=$&half_start to=$&t_now
  let worst = abs(level_late - level_early)
  let cycle_start = window_start
  let cycle_worst = 0
  while cycle_start lt t_now - period / 2
    let cycle_end = cycle_start + period
    meas tran cycle_level avg v(vplus) from=$&cycle_start to=$&cycle_end
    let deviation = abs(cycle_level - level_all)
    let cycle_worst = cycle_worst + (deviation - cycle_worst) * (deviation gt cycle_worst)
    let cycle_start = cycle_end
  end
  if (worst lt 0.005 * level_all) and (cycle_worst lt 0.02 * level_all)
    let settled = 1
  else
    if t_now ge t_limit - 1n
      echo "startup: V+ has not settled by $&t_limit s, no figures"
      quit 1
    end
    let checkpoint = checkpoint + t_step
    delete all
    stop when time > $&checkpoint
    resume
  end
end
let stress_from = 0
echo "startup: settled at $&t_now s"

* final level, the mean of the last 10 us
let vplus_final = level_all
echo "vplus_final = $&vplus_final"

* last time a clock-period average lay outside 2% of final, from the start
* of the ramp, found by walking back one period at a time
let cycle_end = t_now
let startup_at = -1
while (startup_at lt 0) and (cycle_end gt period)
  let cycle_start = cycle_end - period
  meas tran cycle_level avg v(vplus) from=$&cycle_start to=$&cycle_end
  if abs(cycle_level - vplus_final) gt 0.02 * vplus_final
    let startup_at = cycle_end
  end
  let cycle_end = cycle_start
end
let startup_us = startup_at * 1e6
echo "startup_us = $&startup_us"

* waveforms for the datasheet
write startup.raw v(vdd) v(en) v(vplus) v(xdut.vmid) v(cal_done) i(vsup) i(vload_sense)
.endc

.include benches/code_trace.ctl

* stress and junction bias from the supply ramp on
.include build/stress/pump.ctl
.end
