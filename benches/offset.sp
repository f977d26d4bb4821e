kawa-boost comparator offset and calibration testbench
.include cells/comparator.spice
.include cells/clkgen.spice
.include cells/divider.spice

* One transient in three parts, each trip point found by bisection:
* 1. code 100000 held by the bench, trip searched over +-16 mV (offset before)
* 2. calibration by the logic
* 3. the code held by the logic, trip searched over +-8 mV (offset after)
* The logic runs as its RTL in Icarus here. The whole-circuit benches run it
* as kit cells.
.param t_precal=1u t_cal=3u t_limit=30u
.param t_en={t_cal + 60n}
.csparam half={vdd / 2}

* The whole-circuit options and time-step grid, with finer absolute
* tolerances for the decision nodes (doc/failures/numerics.rst).
.option method=gear reltol=1e-3 chgtol=1e-15 abstol=1e-11 vntol=1e-5
.csparam t_precal={t_precal}
.csparam t_cal={t_cal}
.csparam t_limit={t_limit}
.csparam period={1 / fclk}

* supply, clock, power-good and reference
vsup vdd 0 {vdd}
.param clk_delay=125n
vclk clk_src 0 pulse(0 {vdd} {clk_delay} 2n 2n {0.5/fclk-2n} {1/fclk})
.include benches/time_grid.inc
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 0.5u 0 {0.5u + 2n} {vdd})
ren en_src en 1k
vrst rst_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
rrst rst_src rst_n 1k
vref_src vref_src 0 {vref}
rref vref_src vref 10k

* input step on V+, a fifth of it at TAP through the divider
* The control script sets each step on a CLK falling edge, half a period
* before its decision, as a 5 ns ramp from the last value to the next.
vstep_from step_from 0 0
vstep_to step_to 0 0
vstep_at step_at 0 1
bstep step 0 v = v(step_from) + (v(step_to) - v(step_from)) * min(1, max(0, (time - v(step_at)) / 5n))
bplus vplus_src 0 v = 5 * ({vref} + v(step))
rplus vplus_src vplus 10
cplus vplus 0 1n
xdiv vplus 0 tap divider

* blocks
xclk vdd 0 clk en dec cal_done p1 p2 p3 p4 ckc ckl clkgen
xcmp vdd 0 tap vref ckc cal t5 t4 t3 t2 t1 t0 dec comparator
cphase p1 0 20f
cphase2 p2 0 20f
cphase3 p3 0 20f
cphase4 p4 0 20f

* calibration logic
aadc [ckl rst_n dec] [ckl_d rst_d dec_d] logic_in
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
asar [ckl_d rst_d dec_d] [sar5 sar4 sar3 sar2 sar1 sar0 sar_cal sar_done] calsar_rtl
.model calsar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/calsar.vvp"]
adac [sar5 sar4 sar3 sar2 sar1 sar0 sar_cal sar_done] [a5 a4 a3 a2 a1 a0 acal adone] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* code into the comparator, 100000 from the bench before calibration
bt5 t5_src 0 v = time < {t_cal} ? {vdd} : v(a5)
bt4 t4_src 0 v = time < {t_cal} ? 0 : v(a4)
bt3 t3_src 0 v = time < {t_cal} ? 0 : v(a3)
bt2 t2_src 0 v = time < {t_cal} ? 0 : v(a2)
bt1 t1_src 0 v = time < {t_cal} ? 0 : v(a1)
bt0 t0_src 0 v = time < {t_cal} ? 0 : v(a0)
bcal cal_src 0 v = time < {t_cal} ? 0 : v(acal)
bdone done_src 0 v = time < {t_cal} ? 0 : v(adone)
rt5 t5_src t5 1k
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k
rcal cal_src cal 1k
rdone done_src cal_done 1k

.save v(tap) v(vref) v(dec) v(cal_done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd) v(ckc) v(rst_n) v(step)

.control
* Each bisection step sets the input on a CLK falling edge, reads the
* decision just before the next falling edge, and keeps the half that holds
* the trip point. DEC is high (pump) while the input lies below the trip.
* The trip is the mean of TAP - VREF at the two samples that bracket it.
let trips = vector(2)
let found = vector(2)
let part = 0
let step_now = 0
let t_edge = t_precal
let checkpoint = t_edge - 2n
stop when time > $&checkpoint
tran 1n $&t_limit 0 10n
while part lt 2
  if part eq 0
    let low = -16m
    let high = 16m
    let steps = 7
  else
    let low = -8m
    let high = 8m
    let steps = 7
  end
  let low_at = -1
  let high_at = -1
  let count = 0
  while count le steps
    * a run stopped at its first point has no time vector
    let t_now = 0
    let t_now = time[length(time) - 1]
    if t_now lt checkpoint - 1n
      echo "offset: transient stopped at $&t_now s, no figures"
      quit 1
    end

    * read the decision of the last step
    if count gt 0
      let read_at = t_edge - 3n
      meas tran decided find v(dec) at=$&read_at
      let sampled_at = t_edge - period + 0.5 * period - 5n
      if decided gt half
        let low = middle
        let low_at = sampled_at
      else
        let high = middle
        let high_at = sampled_at
      end
    end

    * set the next step
    if count lt steps
      let middle = (low + high) / 2
      alter vstep_from dc = $&step_now
      alter vstep_to dc = $&middle
      alter vstep_at dc = $&t_edge
      let step_now = middle
      let t_edge = t_edge + period
      let checkpoint = t_edge - 2n
      delete all
      stop when time > $&checkpoint
      resume
    end
    let count = count + 1
  end

  * trip point from the two bracketing samples
  let found[part] = (low_at gt 0) * (high_at gt 0)
  if found[part]
    meas tran tap_low find v(tap) at=$&low_at
    meas tran ref_low find v(vref) at=$&low_at
    meas tran tap_high find v(tap) at=$&high_at
    meas tran ref_high find v(vref) at=$&high_at
    let trips[part] = 1e3 * ((tap_low - ref_low) + (tap_high - ref_high)) / 2
  end

  * wait for calibration, then settle two cycles with CAL low
  if part eq 0
    let t_edge = t_cal + 2u
    let done_at = -1
    while done_at lt 0
      let checkpoint = t_edge - 2n
      delete all
      stop when time > $&checkpoint
      resume
      * a run stopped at its first point has no time vector
      let t_now = 0
      let t_now = time[length(time) - 1]
      if t_now lt checkpoint - 1n
        echo "offset: transient stopped at $&t_now s, no figures"
        quit 1
      end
      if v(cal_done)[length(time) - 1] gt half
        meas tran done_at when v(cal_done)=$&half rise=1
      else
        if t_edge gt t_cal + 11u
          echo "offset: calibration did not end in time, no figures"
          quit 1
        end
      end
      let t_edge = t_edge + period
    end
    let t_edge = t_edge + 2 * period
    let checkpoint = t_edge - 2n
    delete all
    stop when time > $&checkpoint
    resume
  end
  let part = part + 1
end

* code held by the logic
let code = 0
let bit = 5
let t_code = t_edge - 10n
foreach node t5 t4 t3 t2 t1 t0
  meas tran level find v($node) at=$&t_code
  let code = code + (level gt half) * 2 ^ bit
  let bit = bit - 1
end
echo "trim_code = $&code"

* offset before calibration
if found[0]
  let offset_precal_mv = trips[0]
  echo "offset_precal_mv = $&offset_precal_mv"
else
  echo "offset_precal_out_of_range = 1"
end

* offset after calibration
let cal_ok = 0
let cal_ok_stretch = 0
if found[1]
  let offset_cal_mv = trips[1]
  let cal_ok = abs(offset_cal_mv) le 3
  let cal_ok_stretch = abs(offset_cal_mv) le 1.5
  echo "offset_cal_mv = $&offset_cal_mv"
else
  echo "offset_cal_out_of_range = 1"
end
echo "cal_ok = $&cal_ok"
echo "cal_ok_stretch = $&cal_ok_stretch"

* trim code trace for meas/code_trace.py, the logic's reset standing for EN
write code_trace.raw v(vdd) v(rst_n) v(cal_done) v(ckc) v(dec) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
