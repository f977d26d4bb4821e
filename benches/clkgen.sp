clkgen block testbench
.include cells/clkgen.spice

* The whole-circuit options. With the default trapezoidal steps a latch node
* collapses for one time point at fast and the runs stop at slow
* (doc/failures/numerics.rst).
.options method=gear reltol=1e-4 chgtol=1e-15

* supplies and inputs
vsup vdd_src 0 pwl(0 0 10u {vdd})
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 125n 2n 2n {0.5/fclk-2n} {1/fclk})
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 12.06u 0 12.062u {vdd})
ren en_src en 1k
vdone done_src 0 pwl(0 0 14.9u 0 14.902u {vdd})
rdone done_src cal_done 1k

* pump request two periods in three, from 15.1 us to 20.1 us
vpattern pattern 0 pulse(0 {vdd} 15.1u 2n 2n {2/fclk-2n} {3/fclk})
bpump pump_src 0 v = v(pattern) * (time < 20.1u ? 1 : 0)
rpump pump_src pump 1k

* half supply for the measures
vhalf half 0 {vdd/2}

xdut vdd 0 clk en pump cal_done p1 p2 p3 p4 ckc ckl clkgen

* next-stage loads
cp1 p1 0 20f
cp2 p2 0 20f
cp3 p3 0 20f
cp4 p4 0 20f
cckc ckc 0 30f
cckl ckl 0 20f

.control
tran 0.2n 30u 0 5n
let half = v(half)[0]

* count phase edges while pumping
let high = v(p1) gt half
let n = length(high)
let steps = abs(high[1,n-1] - high[0,n-2]) * (time[1,n-1] gt 15u) * (time[1,n-1] lt 21u)
let p1_edges = mean(steps) * (n - 1)
echo "p1_edges = $&p1_edges"

* count logic clock edges after done
let lhigh = v(ckl) gt half
let lsteps = abs(lhigh[1,n-1] - lhigh[0,n-2]) * (time[1,n-1] gt 16u)
let ckl_edges = mean(lsteps) * (n - 1)
echo "ckl_edges_after_done = $&ckl_edges"

* pair skew at the first pumped edge
meas tran t_p1 when v(p1)=v(half) cross=1 from=15u
meas tran t_p2 when v(p2)=v(half) cross=1 from=15u
let pair_skew_ps = abs(t_p1 - t_p2)*1e12
echo "pair_skew_ps = $&pair_skew_ps"

* supply current with every half-cycle skipped
meas tran iskip avg i(vsup) from=22u to=30u
let iskip_ua = -iskip*1e6
echo "iskip_ua = $&iskip_ua"
.endc
.end
