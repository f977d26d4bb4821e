kawa-boost load-step testbench
.include cells/kawa_boost.spice
.include cells/doubler_core.spice
.include cells/lsdrv.spice
.include cells/clkgen.spice
.include cells/divider.spice
.include cells/comparator.spice
.include benches/calsar_rtl.spice
.include build/stress/pump.save

* pump near regulation from the start, 1 us supply ramp, calibration first,
* then 0 to 50 uA and back
.param supply_start=0 ramp=1u t_en=2.06u clk_delay=125n
.param step_up=12u step_down=22u
vload load_level 0 pwl(0 0 {step_up} 0 {step_up + 10n} 50u {step_down} 50u {step_down + 10n} 0)
.include benches/fixture.inc
.param vmid0={1.94 + (vdd - 1.08) * 4 / 3}
* states of the pump with P1 low, as the clock generator leaves reset
.ic v(vplus)=3.0 v(xdut.vmid)={vmid0}
.ic v(xdut.xcore.t1a)={vdd} v(xdut.xcore.t1b)={vmid0} v(xdut.xcore.t2a)={vmid0} v(xdut.xcore.t2b)=3.0
.ic v(xdut.b1a)=0 v(xdut.b1b)={vdd} v(xdut.b2a)=0 v(xdut.b2b)={vmid0}
.ic v(xdut.xcore.p1a)=0 v(xdut.xcore.p1b)={vdd}
.csparam step_up={step_up}
.csparam step_down={step_down}

.control
tran 1n 30u 0 10n
let stress_from = step_up
set main_plot = $curplot
.endc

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
