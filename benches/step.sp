kawa-boost load-step testbench
.include cells/kawa_boost.spice
.include cells/doubler_core.spice
.include cells/lsdrv.spice
.include cells/clkgen.spice
.include cells/divider.spice
.include cells/comparator.spice
.include build/calsar_cosim.spice
.include build/stress/pump.save

* supply up from t = 0, EN mid-cycle,
* calibration done by about 5 us, then 0 to 50 uA and back
.param supply_start={vdd} ramp=10n t_en=0.31u clk_delay=125n
.param step_up=7.06u step_down=12.06u t_stop={step_down + 5u}
.csparam step_up={step_up}
.csparam step_down={step_down}
.csparam t_stop={t_stop}
.csparam half={vdd / 2}
vload load_level 0 pwl(0 0 {step_up} 0 {step_up + 10n} 50u {step_down} 50u {step_down + 10n} 0)
.include benches/fixture.inc

* pump held at its running levels until CAL_DONE
.param vmid_hold={1.94 + (vdd - 1.08) * 4 / 3} vplus_hold={5 * vref}
.include benches/hold_start.inc

.control
tran 1n $&t_stop 0 10n
* a run stopped at its first point has no time vector
let t_now = 0
let t_now = time[length(time) - 1]
if t_now lt t_stop - 1n
  echo "step: transient stopped at $&t_now s, no figures"
  quit 1
end

* the step must find the loop regulating
let cal_done_at = -1
meas tran cal_done_at when v(cal_done)=$&half rise=1
if (cal_done_at lt 0) or (cal_done_at gt step_up - 1u)
  echo "step: calibration not done 1 us before the step, no figures"
  quit 1
end
let cal_done_us = cal_done_at * 1e6
echo "cal_done_us = $&cal_done_us"
let stress_from = step_up

* waveforms for the datasheet
write step.raw v(vdd) v(en) v(vplus) v(xdut.vmid) v(cal_done) i(vsup) i(vload_sense)
set main_plot = $curplot
.endc

.include benches/code_trace.ctl
.include benches/cycle_average.ctl

.control

* lowest cycle average under load, highest after the load is released
let loaded = (avg_time ge step_up) * (avg_time lt step_down)
let released = avg_time ge step_down
let vplus_low = vecmin(vplus_avg * loaded + 10 * (1 - loaded))
let vplus_high = vecmax(vplus_avg * released)
let vplus_extreme = vplus_low
echo "vplus_extreme = $&vplus_extreme"
let vplus_extreme = vplus_high
echo "vplus_extreme = $&vplus_extreme"
echo "vplus_low = $&vplus_low"
echo "vplus_high = $&vplus_high"
setplot $main_plot
.endc

* stress and junction bias from the step on
.include build/stress/pump.ctl
.end
