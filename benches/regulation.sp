kawa-boost regulation testbench
.include cells/kawa_boost.spice
.include cells/doubler_core.spice
.include cells/lsdrv.spice
.include cells/clkgen.spice
.include cells/divider.spice
.include cells/comparator.spice
.include build/calsar_cosim.spice
.include build/stress/pump.save

* supply up from t = 0, EN mid-cycle, the load on once CAL_DONE is high
.param iload=50u supply_start={vdd} ramp=10n t_en=0.31u clk_delay=125n
.param settle={iload > 0 ? 8u : 0} settle_events={iload > 0 ? 0 : 2}
.param events={iload > 0 ? 20 : 3}
.param t_first={iload > 0 ? 14u : 40u} t_step={iload > 0 ? 2u : 4u} t_limit=150u
.csparam t_en={t_en}
.csparam settle={settle}
.csparam settle_events={settle_events}
.csparam events={events}
.csparam t_first={t_first}
.csparam t_step={t_step}
.csparam t_limit={t_limit}
.csparam half={vdd / 2}
bload_level load_level 0 v = {iload} * min(1, max(0, (v(cal_done) - {0.25 * vdd}) / {0.5 * vdd}))
.include benches/fixture.inc

* pump held at its running levels until CAL_DONE
* V+ is let go at the trip point, so without load the first event after
* CAL_DONE starts a whole skip period.
.param vmid_hold={1.94 + (vdd - 1.08) * 4 / 3} vplus_hold={5 * vref}
.include benches/hold_start.inc

.control
* run in steps until the record after settling holds enough pump events
* With load the record starts 8 us after CAL_DONE and holds 20 pumped
* half-cycles. The wait covers two of the divider's time constants of about
* 4 us, over which TAP returns from the charge that it takes when CAL falls.
* Without load the first event after CAL_DONE starts from the held state and
* lifts VMID by about 0.13 V at slow, which the long skip period after it
* keeps, so the record starts after the second event and ends at the third
* event after that, which closes two whole skip periods.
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
  echo "regulation: at $&t_now s"
  let cal_done_at = -1
  meas tran cal_done_at when v(cal_done)=$&half rise=1
  if (cal_done_at lt 0) and (t_now gt t_en + 40 * period + 1u)
    echo "regulation: CAL_DONE not high 40 CLK periods after EN, no figures"
    quit 1
  end
  if cal_done_at gt 0
    let t_settle = cal_done_at + settle
    if settle_events gt 0
      let settle_event = -1
      meas tran settle_event when v(xdut.p1)=$&half cross=$&settle_events from=$&cal_done_at
      let t_settle = t_now + 1
      if settle_event gt 0
        let t_settle = settle_event + period / 2
      end
    end
    let last_event = -1
    if t_settle lt t_now
      meas tran last_event when v(xdut.p1)=$&half cross=$&events from=$&t_settle
    end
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
let record_from_us = t_settle * 1e6
echo "record_from_us = $&record_from_us"
echo "record_events = $&events"

* waveforms for meas/regulation.py
write regulation.raw v(vdd) v(vplus) v(xdut.vmid) i(vsup) i(vload_sense) v(cal_done) v(xdut.p1)
.endc

.include benches/code_trace.ctl

* stress and junction bias after settling
.include build/stress/pump.ctl
.end
