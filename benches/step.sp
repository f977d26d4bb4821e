kawa-boost load-step testbench
.include cells/kawa_boost.spice
.include cells/doubler_core.spice
.include cells/lsdrv.spice
.include cells/clkgen.spice
.include cells/divider.spice
.include cells/comparator.spice
.include build/calsar.spice
.include build/stress/pump.save

* V+ and VMID near regulation from the start, 1 us supply ramp, calibration first,
* then 0 to 50 uA and back
.param supply_start=0 ramp=1u t_en=2.06u clk_delay=125n
.param step_up=25u step_down=45u
vload load_level 0 pwl(0 0 {step_up} 0 {step_up + 10n} 50u {step_down} 50u {step_down + 10n} 0)
.include benches/fixture.inc
.ic v(vplus)=3.0 v(xdut.vmid)={2 * vdd - 0.3}
.csparam step_up={step_up}
.csparam step_down={step_down}

.control
tran 1n 60u 0 10n uic
let stress_from = step_up
source $ROOT/build/stress/pump.ctl
source $ROOT/benches/cycle_average.ctl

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
.endc
.end
