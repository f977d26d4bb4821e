kawa-boost start-up testbench
.include cells/kawa_boost.spice
.include cells/doubler_core.spice
.include cells/lsdrv.spice
.include cells/clkgen.spice
.include cells/divider.spice
.include cells/comparator.spice
.include build/calsar.spice
.include build/stress/pump.save

* supply ramp 10 us, EN mid-cycle at 12.06 us, 20 uA load
* The final level is the mean of the last 10 us.
.param supply_start=0 ramp=10u t_en=12.06u clk_delay=125n
.param t_stop=50u
.csparam t_stop={t_stop}
.csparam t_final={t_stop - 10u}
vload load_level 0 20u
.include benches/fixture.inc

.control
tran 1n $&t_stop 0 10n
let stress_from = 0
set main_plot = $curplot

* calibration end
meas tran cal_done_at when v(cal_done)=0.6 rise=1
let cal_done_us = cal_done_at * 1e6
echo "cal_done_us = $&cal_done_us"
.endc

.include benches/cycle_average.ctl

.control

* final level
* A level whose two halves of the window differ by more than 0.5% has not
* settled, so the run gives no figure.
let late = avg_time ge t_final
let vplus_final = mean(vplus_avg * late) / mean(late)
let first_half = late * (avg_time lt t_final + 5u)
let second_half = avg_time ge t_final + 5u
let drift = mean(vplus_avg * second_half) / mean(second_half) - mean(vplus_avg * first_half) / mean(first_half)
let final_drift_mv = drift * 1e3
echo "final_drift_mv = $&final_drift_mv"
if abs(drift) gt 0.005 * vplus_final
  echo "startup: V+ still moves in the last 10 us, no figures"
  quit 1
end
echo "vplus_final = $&vplus_final"

* last time the cycle average lay outside 2% of final, from the start of the ramp
let outside = abs(vplus_avg - vplus_final) gt (0.02 * vplus_final)
let startup_us = vecmax(outside * avg_time) * 1e6
echo "startup_us = $&startup_us"
setplot $main_plot
.endc

* stress and junction bias from the supply ramp on
.include build/stress/pump.ctl
.end
