kawa-boost regulation testbench
.include cells/kawa_boost.spice
.include cells/doubler_core.spice
.include cells/lsdrv.spice
.include cells/clkgen.spice
.include cells/divider.spice
.include cells/comparator.spice
.include benches/calsar_rtl.spice
.include build/stress/pump.save

* pump near regulation from the start, 1 us supply ramp, calibration first
* The window runs from the first pump event after settle to the last one.
* With no load events come seldom, so that run is longer. Both lengths are
* cut to what CI can afford (doc/bench_times.rst).
.param iload=50u supply_start=0 ramp=1u t_en=2.06u clk_delay=125n
.param settle=12u
.csparam tstop={iload > 0 ? 20u : 60u}
.csparam settle={settle}
.csparam half={vdd / 2}
vload load_level 0 {iload}
.include benches/fixture.inc
.param vmid0={1.94 + (vdd - 1.08) * 4 / 3}
* states of the pump with P1 low, as the clock generator leaves reset
.ic v(vplus)=3.0 v(xdut.vmid)={vmid0}
.ic v(xdut.xcore.t1a)={vdd} v(xdut.xcore.t1b)={vmid0} v(xdut.xcore.t2a)={vmid0} v(xdut.xcore.t2b)=3.0
.ic v(xdut.b1a)=0 v(xdut.b1b)={vdd} v(xdut.b2a)=0 v(xdut.b2b)={vmid0}
.ic v(xdut.xcore.p1a)=0 v(xdut.xcore.p1b)={vdd}

.control
tran 1n $&tstop 0 10n
let stress_from = settle

* window of whole skip periods, from the first pump event after settling to the last
* A failed measure keeps its old value, so both start at zero.
let t_first = 0
let t_last = 0
meas tran t_first when v(xdut.p1)=$&half cross=1 from=$&settle
meas tran t_last when v(xdut.p1)=$&half cross=last from=$&settle
let window_us = (t_last - t_first) * 1e6
echo "window_us = $&window_us"
if window_us le 0
  echo "regulation: fewer than two pump events after settling, no figures"
  quit 1
end

* level and ripple
meas tran vplus_mean avg v(vplus) from=$&t_first to=$&t_last
meas tran vplus_max max v(vplus) from=$&t_first to=$&t_last
meas tran vplus_min min v(vplus) from=$&t_first to=$&t_last
let ripple_pp = vplus_max - vplus_min
echo "vplus_mean = $&vplus_mean"
echo "ripple_pp = $&ripple_pp"

* supply current and efficiency
let supply_current = -i(vsup)
let input_power = v(vdd) * supply_current
let output_power = v(vplus) * v(load_level)
meas tran idd_avg avg supply_current from=$&t_first to=$&t_last
meas tran pin_avg avg input_power from=$&t_first to=$&t_last
meas tran pout_avg avg output_power from=$&t_first to=$&t_last
let iq_noload_ua = idd_avg * 1e6
let efficiency_pct = 100 * pout_avg / pin_avg
echo "iq_noload_ua = $&iq_noload_ua"
echo "efficiency_pct = $&efficiency_pct"

* pump events per microsecond
let high = v(xdut.p1) gt half
let count = length(high)
let edges = abs(high[1, count - 1] - high[0, count - 2]) * (time[1, count - 1] ge t_first) * (time[1, count - 1] le t_last)
let events_per_us = mean(edges) * (count - 1) / window_us
echo "events_per_us = $&events_per_us"
.endc

* stress and junction bias after settling
.include build/stress/pump.ctl
.end
