comparator testbench: trip point, trim range, decision time, supply current

.include cells/comparator.spice

* The whole-circuit options, with finer absolute tolerances for the decision
* nodes. Looser steps stop runs at clock edges (doc/failures/numerics.rst).
.options method=gear reltol=1e-4 chgtol=1e-15 abstol=1e-11 vntol=1e-5

* timing and search schedule
* Each block sets one code: a settling cycle, a binary search that steps INP by
* step/2^k after each CKC falling edge, then a tracking run of small steps.
.param tper={1/fclk}
.param tfirst=0.5u
.param tblock={tfirst + 4*tper}
.param nbin_first=7
.param nbin=7
.param ntrack=14
.param nb_first={1 + nbin_first + ntrack}
.param nb={1 + nbin + ntrack}
.param nblocks=3
.param code_low=0 code_high=63 code_mid=32
.param step_first=32m
.param step_next=32m
.param step_track=0.3m
.param step_track_range=1m
.param cal=0
.param tstop={tblock + (nb_first + (nblocks - 1)*nb + 4)*tper}
.csparam tper={tper}
.csparam tblock={tblock}
.csparam nb_first={nb_first}
.csparam nb={nb}
.csparam nblocks={nblocks}
.csparam tstop={tstop}

* supply ramp, straight onto the block
vsup vdd 0 pwl(0 0 200n {vdd})

* clock, reference and calibration input through their source impedances
vckc ckc_source 0 pulse(0 {vdd} {tfirst - 1n} 2n 2n {tper/2 - 2n} {tper})
rckc ckc_source ckc 1k
vref ref_source 0 {vref}
rref ref_source inn 10k
vcal cal_source 0 {cal*vdd}
rcal cal_source cal 1k

* schedule counters
bcycle cycle 0 v = floor((time - {tblock})/{tper})
bblock block 0 v = v(cycle) < {nb_first - 0.5} ? floor(v(cycle)/{nb_first}) :
+ 1 + floor((v(cycle) - {nb_first})/{nb})
bphase phase 0 v = v(cycle) < {nb_first - 0.5} ? v(cycle) - {nb_first}*floor(v(cycle)/{nb_first}) :
+ v(cycle) - {nb_first} - {nb}*floor((v(cycle) - {nb_first})/{nb})
bshift shifted 0 v = floor((time - {tblock} + {tper/2} - 40n)/{tper})
bcodeblock code_block 0 v = v(shifted) < {nb_first - 0.5} ? floor(v(shifted)/{nb_first}) :
+ 1 + floor((v(shifted) - {nb_first})/{nb})

* trim code: low, high, then mid
bcode code 0 v = v(code_block) < 0.5 ? {code_low} : (v(code_block) < 1.5 ? {code_high} : {code_mid})
bbit5 t5_source 0 v = {vdd}*(floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
bbit4 t4_source 0 v = {vdd}*(floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
bbit3 t3_source 0 v = {vdd}*(floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
bbit2 t2_source 0 v = {vdd}*(floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
bbit1 t1_source 0 v = {vdd}*(floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
bbit0 t0_source 0 v = {vdd}*(floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))
rt5 t5_source t5 1k
rt4 t4_source t4 1k
rt3 t3_source t3 1k
rt2 t2_source t2 1k
rt1 t1_source t1 1k
rt0 t0_source t0 1k

* search step, clear and the +-0.5 mV square for the decision time
bbinary binary 0 v = v(block) < 0.5 ? {nbin_first} : {nbin}
bsize size 0 v = (v(block) > -0.5 && v(block) < {nblocks - 0.5} && v(phase) > 0.5) ?
+ (v(phase) < v(binary) + 0.5 ? (v(block) < 0.5 ? {step_first} : {step_next})*pow(2, 1 - v(phase)) : (v(block) < 1.5 ? {step_track_range} : {step_track})) : 0
bclear clear 0 v = (v(block) > -0.5 && v(block) < {nblocks - 0.5} && v(phase) < 0.5) ? 1 : 0
bsquare square 0 v = v(shifted) > {nb_first + (nblocks - 1)*nb - 0.5} ?
+ 0.5m*(1 - 2*(v(shifted) - 2*floor(v(shifted)/2 + 1e-6))) * (1 - 2*({nb_first + (nblocks - 1)*nb} - 2*floor({(nb_first + (nblocks - 1)*nb)/2}))) : 0
vwindow window 0 pulse(0 1 {tfirst + tper/2 + 10n} 1n 1n 19n {tper})

* staircase integrator, stepped up while DEC is high
cstair stair 0 1p
rstair stair 0 1e12
bstair 0 stair i = v(window)*(1p/20n*v(size)*tanh(20*(2*v(dec)/{vdd} - 1)) - 1m*v(clear)*v(stair))

* INP through 10 kohm, like INN
* The divider's 480 kohm would hold the sampling charge of the input
* fingers for several cycles and move the trip point during the search. Its
* share is measured by the tap_charge bench.
binp inp_source 0 v = {vref} + v(stair) + v(square)
rinp inp_source inp 10k

xdut vdd 0 inp inn ckc cal t5 t4 t3 t2 t1 t0 dec comparator

* DEC load, a gate input and its wire
xload_n dec_load dec 0 0 sg13_lv_nmos w=0.74u l=0.13u
xload_p dec_load dec vdd vdd sg13_lv_pmos w=1.12u l=0.13u
cload dec 0 5f

.control
save v(stair) v(dec) v(ckc) v(vdd) i(vsup) i(vckc) v(inp) v(inn)
tran 1n $&tstop 0 1n
* a run stopped short gives no figure
let t_now = 0
let t_now = time[length(time) - 1]
if t_now lt tstop - 1n
  echo "comparator: transient stopped at $&t_now s, no figures"
  quit 1
end

* trip point of each block from the pin levels of its last six decisions
* The pins are sampled 1 ns before each clock edge.
let vdd_level = v(vdd)[length(v(vdd)) - 1]
let pins = v(inp) - v(inn)
let vmid = vdd_level/2
let trips = vector(nblocks)
let brackets = vector(nblocks)
let m = 0
while m < nblocks
  let below = -1
  let above = 1
  let first = m*nb + nb_first - nb
  let length = nb
  if m = 0
    let first = 0
    let length = nb_first
  end
  let k = length - 6
  while k < length
    let tsample = tblock + (first + k)*tper - 1n
    let tread = tsample + tper/2
    meas tran level find pins at=$&tsample
    meas tran decided find v(dec) at=$&tread
    if decided > vmid
      if level > below
        let below = level
      end
    else
      if level < above
        let above = level
      end
    end
    let k = k + 1
  end
  let trips[m] = (below + above)/2*1000
  let brackets[m] = (above - below)*1000
  let m = m + 1
end

let offset_mv = trips[2]
let trip_low_mv = trips[0]
let trip_high_mv = trips[1]
let lsb_mv = (trips[1] - trips[0])/63
echo "offset_mv = $&offset_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "trip_high_mv = $&trip_high_mv"
echo "lsb_mv = $&lsb_mv"
let bracket_mv = vecmax(brackets)
echo "bracket_mv = $&bracket_mv"

* decision time on three toggles at +-0.5 mV, to 90% of the DEC swing
* A toggle that does not happen within the cycle counts as a full period.
let vhigh = 0.9*vdd_level
let vlow = 0.1*vdd_level
let worst = 0
let overdrive = 1
let d = 1
while d < 4
  let tedge = tblock + (nb_first + (nblocks - 1)*nb + d)*tper - 20n
  let tsample = tedge + 19n
  let tlimit = tedge + tper/2
  meas tran level find pins at=$&tsample
  let distance = abs(level*1000 - offset_mv)
  if distance < overdrive
    let overdrive = distance
  end
  let t_dec = 0
  meas tran t_clock when v(ckc)=$&vmid rise=1 td=$&tedge
  if d = 2
    meas tran t_dec when v(dec)=$&vlow fall=1 td=$&tedge
  else
    meas tran t_dec when v(dec)=$&vhigh rise=1 td=$&tedge
  end
  let delay = (t_dec - t_clock)*1e9
  if t_dec < t_clock
    let delay = tper*1e9
  end
  if t_dec > tlimit
    let delay = tper*1e9
  end
  if delay > worst
    let worst = delay
  end
  let d = d + 1
end
let decision_ns = worst
let decision_input_mv = overdrive
echo "decision_ns = $&decision_ns"
echo "decision_input_mv = $&decision_input_mv"

* supply current over the mid-code block and the toggles
let tfrom = tblock + (nb_first + nb)*tper - tper/4
let tto = tfrom + (nb + 4)*tper
meas tran charge integ i(vsup) from=$&tfrom to=$&tto
let idd_ua = -charge/(tto - tfrom)*1e6
echo "idd_ua = $&idd_ua"

* clock input load from the charge of one rising edge
let tedge = tfrom + tper/4 - 5n
let tedge_end = tedge + 15n
meas tran clock_charge integ i(vckc) from=$&tedge to=$&tedge_end
let ckc_load_ff = -clock_charge/vdd_level*1e15
echo "ckc_load_ff = $&ckc_load_ff"
.endc

.end
