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
.param supply_start=0 ramp=10u t_en=12.06u clk_delay=125n
vload load_level 0 20u
.include benches/fixture.inc

.control
tran 1n 130u 0 10n
let stress_from = 0
source $ROOT/build/stress/pump.ctl

* calibration end
meas tran cal_done_at when v(cal_done)=0.6 rise=1
let cal_done_us = cal_done_at * 1e6
echo "cal_done_us = $&cal_done_us"

source $ROOT/benches/cycle_average.ctl

* final level, last 10 us
let late = avg_time ge 120u
let vplus_final = mean(vplus_avg * late) / mean(late)
echo "vplus_final = $&vplus_final"

* last time the cycle average lay outside 2% of final, from the start of the ramp
let outside = abs(vplus_avg - vplus_final) gt (0.02 * vplus_final)
let startup_us = vecmax(outside * avg_time) * 1e6
echo "startup_us = $&startup_us"
.endc
.end
