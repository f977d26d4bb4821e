kawa-boost comparator offset and calibration testbench
.include cells/comparator.spice
.include cells/clkgen.spice
.include cells/divider.spice

* One transient in three parts:
* 1. code 100000 held by the bench, staircase of 2 mV steps over +-15 mV
*    (offset before)
* 2. calibration by the logic, then a staircase of 2 mV steps over +-7 mV
* 3. the code held by the logic, staircase of 0.25 mV steps over +-3.5 mV
* The logic runs as its RTL in Icarus here. The whole-circuit benches run it
* as kit cells.
.param t_precal=1u t_cal=5u t_coarse=10u t_fine=12u t_stop=19.5u
.param t_en={t_cal + 60n}
.csparam half={vdd / 2}

* The whole-circuit options, with finer absolute tolerances for the decision
* nodes. Looser steps stop runs at clock edges (doc/failures/numerics.rst).
.option method=gear reltol=1e-4 chgtol=1e-15 abstol=1e-11 vntol=1e-5
.csparam t_precal={t_precal}
.csparam t_cal={t_cal}
.csparam t_coarse={t_coarse}
.csparam t_fine={t_fine}
.csparam t_stop={t_stop}
.csparam period={1 / fclk}

* staircase from t0, one step each period, each edge 5 ns long
.func stairs(t0, first, step) {first + step * (floor(max(0, time - t0) * fclk)
+ + min(1, 50 * (max(0, time - t0) * fclk - floor(max(0, time - t0) * fclk))))}

* supply, clock, power-good and reference
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 125n 2n 2n {0.5/fclk-2n} {1/fclk})
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 0.5u 0 {0.5u + 2n} {vdd})
ren en_src en 1k
vrst rst_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
rrst rst_src rst_n 1k
vref_src vref_src 0 {vref}
rref vref_src vref 10k

* staircase on V+, a fifth of it at TAP through the divider
* Each step starts on a CLK falling edge, half a period before its decision.
bplus vplus_src 0 v = 5 * ({vref} + (time < {t_cal} ? stairs({t_precal}, -15m, 2m)
+ : (time < {t_fine} ? stairs({t_coarse}, -7m, 2m) : stairs({t_fine}, -3.5m, 0.25m))))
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

.save v(tap) v(vref) v(dec) v(cal_done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd) v(ckc) v(rst_n)

.control
tran 1n $&t_stop 0 1n

* check that calibration ended before the coarse staircase
let done_at = -1
meas tran done_at when v(cal_done)=$&half rise=1
if (done_at lt t_cal) or (done_at gt t_coarse)
  echo "offset: calibration did not end in time, no figures"
  quit 1
end

* code held by the logic
let code = 0
let bit = 5
foreach node t5 t4 t3 t2 t1 t0
  meas tran level find v($node) at=$&t_fine
  let code = code + (level gt half) * 2 ^ bit
  let bit = bit - 1
end
echo "trim_code = $&code"

* trip point of each staircase
* The trip lies between the last step that still decides pump and the
* first that does not. A staircase whose first decision is no pump, or
* whose decisions never change, has its trip outside its range.
let starts = vector(3)
let ends = vector(3)
let starts[0] = t_precal
let ends[0] = t_cal
let starts[1] = t_coarse
let ends[1] = t_fine
let starts[2] = t_fine
let ends[2] = t_stop
let trips = vector(3)
let found = vector(3)
let part = 0
while part lt 3
  let t_start = starts[part]
  let t_end = ends[part]
  let t_fall = -1
  meas tran t_fall when v(dec)=$&half fall=1 from=$&t_start to=$&t_end
  let index = floor((t_fall - t_start) / period)
  let first_at = t_start + 0.5 * period + 60n
  meas tran dec_first find v(dec) at=$&first_at
  let found[part] = (t_fall gt 0) * (index ge 1) * (dec_first gt half)
  if found[part]
    let above_at = t_start + (index + 0.5) * period - 5n
    let below_at = above_at - period
    meas tran tap_above find v(tap) at=$&above_at
    meas tran tap_below find v(tap) at=$&below_at
    meas tran ref_above find v(vref) at=$&above_at
    meas tran ref_below find v(vref) at=$&below_at
    let trips[part] = 1e3 * ((tap_above - ref_above) + (tap_below - ref_below)) / 2
  end
  let part = part + 1
end

* offset before calibration
if found[0]
  let offset_precal_mv = trips[0]
  echo "offset_precal_mv = $&offset_precal_mv"
else
  echo "offset_precal_out_of_range = 1"
end

* offset after calibration, fine where it lies within +-3.5 mV
* Where the fine staircase misses, the coarse bracket decides, and only a
* bracket wholly within 3 mV counts as calibrated.
let cal_ok = 0
let cal_ok_stretch = 0
if found[2]
  let offset_cal_mv = trips[2]
  let cal_ok = abs(offset_cal_mv) le 3
  let cal_ok_stretch = abs(offset_cal_mv) le 1.5
  echo "offset_cal_mv = $&offset_cal_mv"
else
  if found[1]
    let offset_cal_mv = trips[1]
    let cal_ok = (abs(offset_cal_mv) + 1) le 3
    let cal_ok_stretch = (abs(offset_cal_mv) + 1) le 1.5
    echo "offset_cal_mv = $&offset_cal_mv"
  else
    echo "offset_cal_out_of_range = 1"
  end
end
echo "cal_ok = $&cal_ok"
echo "cal_ok_stretch = $&cal_ok_stretch"

* trim code trace for meas/code_trace.py, the logic's reset standing for EN
write code_trace.raw v(vdd) v(rst_n) v(cal_done) v(ckc) v(dec) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
