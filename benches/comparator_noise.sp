comparator noise testbench

.include cells/comparator.spice

.options method=gear reltol=1e-4

* integration time, output threshold and low band edge
.param vout_from={vdd - 0.3}
.param flow=1k
.csparam vdd_run={vdd}
.csparam fclk_run={fclk}
.csparam vout_from={vout_from}
.csparam flow={flow}

* supply, reference and the input at VREF
* The DC value sets the operating points, the step of 0.5 mV above VREF
* after 1 ns is the decision for the integration time.
vsup vdd 0 {vdd}
vinp inp 0 dc {vref} ac 1 pwl(0 {vref} 1n {vref + 0.5m})
vinn inn 0 {vref}

* clock low at DC, two cycles for the integration time
vckc ckc 0 pulse(0 {vdd} 20n 2n 2n {0.5/fclk - 2n} {1/fclk})
vcal cal 0 0

* trim code 100000
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 inp inn ckc cal t5 t4 t3 t2 t1 t0 dec comparator
cload dec 0 5f

* integration-phase bias, open in the transient and joined after it
* CKC stays low so that the input switches hold INP and INN on the gates, the
* StrongARM clock is forced high and both outputs are held at their reset
* level. The pair then carries the whole tail current into the drains through
* the latch NMOS, as it does until an output leaves VDD, and the input is
* driven on the gates, where the decision reads it.
vclock_force clock_force 0 {vdd}
vplus_force plus_force 0 dc {vref} ac 1
vminus_force minus_force 0 {vref}
vout_plus out_plus_force 0 {vdd}
vout_minus out_minus_force 0 {vdd}
rclock_force clock_force xdut.clock 1e15 noisy=0
rplus_force plus_force xdut.plus 1e15 noisy=0
rminus_force minus_force xdut.minus 1e15 noisy=0
rout_plus out_plus_force xdut.out_plus 1e15 noisy=0
rout_minus out_minus_force xdut.out_minus 1e15 noisy=0

* differential output current, into the held outputs
hsense_plus sense_mid 0 vout_plus 1
hsense_minus sense sense_mid vout_minus -1

* gate probe for the capacitance
iprobe_plus 0 xdut.plus dc 0 ac 1

.control
save all

* measure the integration time on the second 0.5 mV decision
* It runs from the StrongARM clock at half supply to the first output 0.3 V
* below VDD, where the latch PMOS start to regenerate. The first decision
* starts with the tail node at its DC level, far above its level after a
* decision, and takes twice as long.
let tstop = 1.5/fclk_run
tran 0.02n $&tstop 0 0.1n
* a run stopped short gives no figure
let t_now = 0
let t_now = time[length(time) - 1]
if t_now lt tstop - 1n
  echo "comparator_noise: transient stopped at $&t_now s, no figures"
  quit 1
end
let half = vdd_run/2
let lower = (v(xdut.out_plus) + v(xdut.out_minus) - abs(v(xdut.out_plus) - v(xdut.out_minus)))/2
meas tran t_clock when v(xdut.clock)=$&half rise=2
meas tran t_out when lower=$&vout_from fall=1 td=$&t_clock
let tint = t_out - t_clock
let tint_ns = tint*1e9
set tint = "$&tint"
echo "tint_ns = $&tint_ns"

* bias the integration phase and read the tail current
alter rclock_force 1m
alter rplus_force 1m
alter rminus_force 1m
alter rout_plus 1m
alter rout_minus 1m
op
let itail_ua = -(i(vout_plus) + i(vout_minus))*1e6
echo "itail_ua = $&itail_ua"

* refer the integration noise to the held input
* The decision integrates the differential drain current for tint, so each
* frequency counts with sinc^2(pi f tint), which gives an equivalent noise
* bandwidth of 1/(2 tint) for white noise.
noise v(sense) vplus_force dec 20 $&flow 10g
setplot noise1
let n = length(frequency)
let x = pi*frequency*$tint
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2*weight
let area = 0.5*(density[1,n-1] + density[0,n-2])*(frequency[1,n-1] - frequency[0,n-2])
let integration_uv = sqrt(mean(area)*length(area))*1e6
let enbw_mhz = 1/(2*$tint)*1e-6
let k = 0
while frequency[k] < enbw_mhz*1e6
  let k = k + 1
end
let density_nv = inoise_spectrum[k]*1e9
set integration_uv = "$&integration_uv"
echo "enbw_mhz = $&enbw_mhz"
echo "density_nv = $&density_nv"
echo "integration_uv = $&integration_uv"

* measure the gate capacitance, integrating and tracking
* At 10 GHz the switch resistance is far above the reactance of the gate, so
* the probe sees the gate capacitance alone.
alter rplus_force 1e15
alter rminus_force 1e15
ac lin 1 10g 10g
let c_int = 1/(2*pi*10e9*mag(v(xdut.plus)))
set c_int = "$&c_int"
alter rclock_force 1e15
ac lin 1 10g 10g
let c_track = 1/(2*pi*10e9*mag(v(xdut.plus)))
set c_track = "$&c_track"
let c_int_ff = $c_int*1e15
let c_track_ff = c_track*1e15
echo "c_int_ff = $&c_int_ff"
echo "c_track_ff = $&c_track_ff"

* integrate the noise that the input switches leave on the gates
* The clock is low, as when the switches open. The charge frozen then is read
* on the gate capacitance of the integration phase.
noise v(xdut.plus, xdut.minus) vinp dec 20 $&flow 100g
let track_uv = onoise_total*1e6
let sampled_uv = track_uv*$c_track/$c_int
echo "track_uv = $&track_uv"
echo "sampled_uv = $&sampled_uv"

* add both and compare 3 sigma with the 3 mV calibrated offset
let noise_uv = sqrt($integration_uv^2 + sampled_uv^2)
let noise_share_pct = 3*noise_uv*1e-6/3m*100
echo "noise_uv = $&noise_uv"
echo "noise_share_pct = $&noise_share_pct"
.endc

.end
