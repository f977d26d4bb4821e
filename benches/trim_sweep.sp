comparator trim sweep: DAC current of every code

.include cells/comparator.spice

* The cell is held at the start of a decision: the clock high, so the tail
* conducts and the input switches are open, both gates on VREF, and both
* drain nodes at VDD, where the reset leaves them. The sources on the drain
* nodes then carry the pair and trim currents of each side, and their
* difference is the DAC's output for the code.
.options reltol=1e-6 abstol=1e-15

vsup vdd 0 {vdd}
vckc ckc 0 {vdd}
vcal cal 0 0
vref inn 0 {vref}
vinp inp 0 {vref}
vplus xdut.plus 0 {vref}
vminus xdut.minus 0 {vref}
vdrain_plus xdut.drain_plus 0 {vdd}
vdrain_minus xdut.drain_minus 0 {vdd}

* trim code from the swept source
vcode code 0 0
bbit5 t5 0 v = {vdd}*(floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
bbit4 t4 0 v = {vdd}*(floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
bbit3 t3 0 v = {vdd}*(floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
bbit2 t2 0 v = {vdd}*(floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
bbit1 t1 0 v = {vdd}*(floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
bbit0 t0 0 v = {vdd}*(floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))

xdut vdd 0 inp inn ckc cal t5 t4 t3 t2 t1 t0 dec comparator

.control
echo "trim_sweep: DC sweep of the 64 codes"
dc vcode 0 63 1
let points = length(v(code))
if points ne 64
  echo "trim_sweep: $&points of 64 codes solved, no figures"
  quit 1
end

* current difference of the sides, which rises with the code
let difference = i(vdrain_plus) - i(vdrain_minus)
let lsb = (difference[63] - difference[0])/63
let steps = vector(63)
let k = 1
while k < 64
  let steps[k - 1] = (difference[k] - difference[k - 1])/lsb
  let k = k + 1
end
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
let dac_lsb_na = lsb*1e9
let side_current_ua = -i(vdrain_plus)[32]*1e6

* unit current spread from the steps
* A step swaps two fingers for each unit that changes side, and each finger
* adds its own spread, so 4 (step - 1)^2 over the fingers swapped estimates
* the variance of one finger's current in units.
let spread = 0
let k = 1
while k < 64
  let units = 0
  let weight = 1
  while weight < 5
    let now = floor(k/weight + 1e-6) - 2*floor(k/(2*weight) + 1e-6)
    let before = floor((k - 1)/weight + 1e-6) - 2*floor((k - 1)/(2*weight) + 1e-6)
    let units = units + weight*abs(now - before)
    let weight = weight*2
  end
  if floor(k/8 + 1e-6) > floor((k - 1)/8 + 1e-6)
    let units = units + 8
  end
  let spread = spread + 4*(steps[k - 1] - 1)^2/(2*units)
  let k = k + 1
end
let unit_sigma_pct = 100*sqrt(spread/63)

echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "dac_lsb_na = $&dac_lsb_na"
echo "side_current_ua = $&side_current_ua"
echo "unit_sigma_pct = $&unit_sigma_pct"
.endc

.end
