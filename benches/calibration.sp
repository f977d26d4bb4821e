kawa-boost calibration testbench, logic as kit cells
.include cells/kawa_boost.spice
.include cells/doubler_core.spice
.include cells/lsdrv.spice
.include cells/clkgen.spice
.include cells/divider.spice
.include cells/comparator.spice
.include build/calsar.spice

* supply up from t = 0, EN mid-cycle, no load
* The calibration logic runs here as its 74 kit cells, from EN to a few
* decisions after CAL_DONE. The long whole-circuit runs co-simulate it.
.param supply_start={vdd} ramp=10n t_en=0.31u clk_delay=125n
.param t_first=5u t_step=0.5u t_after=1u t_limit={0.31u + 40 / fclk + 1u}
.csparam t_en={t_en}
.csparam t_first={t_first}
.csparam t_step={t_step}
.csparam t_after={t_after}
.csparam t_limit={t_limit}
.csparam half={vdd / 2}
vload load_level 0 0
.include benches/fixture.inc

* The kit cells keep the tight relative tolerance, under which their
* flip-flops never diverged on the grid (doc/failures/numerics.rst).
.option reltol=1e-4

* pump held at its running levels until CAL_DONE
.param vmid_hold={1.94 + (vdd - 1.08) * 4 / 3} vplus_hold={5 * vref}
.include benches/hold_start.inc

.control
* run in steps until CAL_DONE has been high for t_after
let checkpoint = t_first
let done = 0
stop when time > $&checkpoint
tran 1n $&t_limit 0 10n
while done eq 0
  * a run stopped at its first point has no time vector
  let t_now = 0
  let t_now = time[length(time) - 1]
  if t_now lt checkpoint - 1n
    echo "calibration: transient stopped at $&t_now s, no figures"
    quit 1
  end
  echo "calibration: at $&t_now s"
  let cal_done_at = -1
  if v(cal_done)[length(time) - 1] gt half
    meas tran cal_done_at when v(cal_done)=$&half rise=1
  end
  if (cal_done_at gt 0) and (t_now ge cal_done_at + t_after)
    let done = 1
  else
    if t_now ge t_limit - 1n
      echo "calibration: CAL_DONE not high for $&t_after s by $&t_limit s"
      let done = 2
    else
      let checkpoint = checkpoint + t_step
      delete all
      stop when time > $&checkpoint
      resume
    end
  end
end

* CLK periods from EN to CAL_DONE
if done eq 1
  let calibration_periods = (cal_done_at - t_en) / period
else
  let calibration_periods = (t_now - t_en) / period
end
echo "calibration_periods = $&calibration_periods"
.endc

.include benches/code_trace.ctl
.end
