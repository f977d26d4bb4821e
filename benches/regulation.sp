kawa-boost regulation testbench
.include cells/kawa_boost.spice
.include cells/doubler_core.spice
.include cells/lsdrv.spice
.include cells/clkgen.spice
.include cells/divider.spice
.include cells/comparator.spice
.include build/calsar.spice
.include build/stress/pump.save

* supply up from t = 0 with the pump at its running levels, EN mid-cycle,
* the load on once CAL_DONE is high
.param iload=50u supply_start={vdd} ramp=10n t_en=0.31u clk_delay=125n
.param settle={iload > 0 ? 3u : 1u}
.param events={iload > 0 ? 10 : 2}
.param t_first={iload > 0 ? 10u : 20u} t_step=2u t_limit=120u
.csparam settle={settle}
.csparam events={events}
.csparam t_first={t_first}
.csparam t_step={t_step}
.csparam t_limit={t_limit}
.csparam half={vdd / 2}
bload_level load_level 0 v = {iload} * min(1, max(0, (v(cal_done) - {0.25 * vdd}) / {0.5 * vdd}))
.include benches/fixture.inc

* pump at its running levels with P1 low, as the clock generator leaves reset
* V+ starts just below the trip point, so one catch-up event follows CAL_DONE
* and, without load, the window spans the whole skip period after it.
.param vmid0={1.94 + (vdd - 1.08) * 4 / 3}
.ic v(vplus)=2.99 v(xdut.vmid)={vmid0}
.ic v(xdut.xcore.t1a)={vdd} v(xdut.xcore.t1b)={vmid0} v(xdut.xcore.t2a)={vmid0} v(xdut.xcore.t2b)=2.99
.ic v(xdut.b1a)=0 v(xdut.b1b)={vdd} v(xdut.b2a)=0 v(xdut.b2b)={vmid0}
.ic v(xdut.xcore.p1a)=0 v(xdut.xcore.p1b)={vdd}

.control
* run in steps until the window after settling holds enough pump events
let checkpoint = t_first
let enough = 0
stop when time > $&checkpoint
tran 1n $&t_limit 0 10n
while enough eq 0
  * a run stopped at its first point has no time vector
  let t_now = 0
  let t_now = time[length(time) - 1]
  if t_now lt checkpoint - 1n
    echo "regulation: transient stopped at $&t_now s, no figures"
    quit 1
  end
  let cal_done_at = -1
  meas tran cal_done_at when v(cal_done)=$&half rise=1
  if cal_done_at gt 0
    let t_settle = cal_done_at + settle
    let last_event = -1
    meas tran last_event when v(xdut.p1)=$&half cross=$&events from=$&t_settle
    let enough = last_event gt 0
  end
  if enough eq 0
    if t_now ge t_limit - 1n
      echo "regulation: fewer than $&events pump events by $&t_limit s, no figures"
      quit 1
    end
    let checkpoint = checkpoint + t_step
    delete all
    stop when time > $&checkpoint
    resume
  end
end
let stress_from = t_settle
let cal_done_us = cal_done_at * 1e6
echo "cal_done_us = $&cal_done_us"

* waveforms for meas/regulation.py
write regulation.raw v(vdd) v(vplus) v(xdut.vmid) i(vsup) i(vload_sense) v(cal_done) v(xdut.p1)
.endc

.include benches/code_trace.ctl

* stress and junction bias after settling
.include build/stress/pump.ctl
.end
