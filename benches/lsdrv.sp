level shifters and drivers testbench

.param thalf={1/fclk}
.param tedge=2n
.param tclock=500n
.param vmid_reg={2.1 + 4/3*(vdd - 1.2)}
.param vmid_low={vdd - 0.4}
.param vmid_high={2*vdd}
.param vplus_reg=3.0
.csparam thalf_run={thalf}
.csparam vdd_run={vdd}

.include cells/lsdrv.spice
.include cells/doubler_core.spice

* The whole-circuit options. With the default trapezoidal steps the run at
* slow MOS and fast passives stops at a VMID step (doc/failures/numerics.rst).
.options method=gear reltol=1e-4 chgtol=1e-15

* supplies
vsupply vsup 0 pwl(0 0 100n {vdd})
rsupply vsup vdd 1
vidd vdd vdd_dut 0

* VMID and V+ held by sources
* VMID sits at the corner's regulated level up to 4 us, then at VDD - 0.4 V
* (start-up, with V+ precharged to the same level) up to 6 us, then at
* 2 x VDD. The pump free-runs, so V+ is held at its regulated level to make
* every stage-2 event look like one in regulation.
vmidsrc vmid_src 0 pwl(0 0 200n {vmid_reg} 4u {vmid_reg} 4.1u {vmid_low} 6u {vmid_low} 6.1u {vmid_high})
rmid vmid_src vmid 3
vimid vmid vmid_dut 0
vplussrc vplus_src 0 pwl(0 0 200n {vplus_reg} 4u {vplus_reg} 4.1u {vmid_low} 6u {vmid_low} 6.1u {vplus_reg})
rplus vplus_src vplus 3

xdut vdd_dut 0 vmid_dut p1 p2 p3 p4 b1a b1b b2a b2b lsdrv

* load: the doubler core, with its own bottom-plate estimates
xcore vdd 0 vmid vplus b1a b1b b2a b2b doubler_core

* phases
* Each phase holds for one CLK period. P1 and P3 rise at 500 ns and every
* 500 ns after, while P2 and P4 fall. Both pairs start low during the ramp.
vp1 p1_src 0 pulse(0 {vdd} {tclock} {tedge} {tedge} {thalf-tedge} {2*thalf})
vp2 p2_src 0 pulse(0 {vdd} {tclock-thalf} {tedge} {tedge} {thalf-tedge} {2*thalf})
vp3 p3_src 0 pulse(0 {vdd} {tclock} {tedge} {tedge} {thalf-tedge} {2*thalf})
vp4 p4_src 0 pulse(0 {vdd} {tclock-thalf} {tedge} {tedge} {thalf-tedge} {2*thalf})
rp1 p1_src p1 1k
rp2 p2_src p2 1k
rp3 p3_src p3 1k
rp4 p4_src p4 1k

.control
save v(vdd) v(vmid) v(vplus) v(b1a) v(b1b) v(b2a) v(b2b) i(vidd) i(vimid)
save v(xcore.t2a) v(xcore.t2b)
save v(xdut.y2a) v(xdut.x2a) v(xdut.y2b) v(xdut.x2b)
foreach net pp pm pb gp nn nm gn noff
  save v(xdut.xd1a.$net) v(xdut.xd1b.$net)
end
foreach net pp pm pb gp nn nm1 nm2 gn nfm noff pon ponl qp qm qb gpa gnl qn rm gna
  save v(xdut.xd2a.$net) v(xdut.xd2b.$net)
end
save @n.xdut.xd1a.xo1.nsg13_lv_pmos[ids] @n.xdut.xd1a.xo2.nsg13_lv_nmos[ids]
save @n.xdut.xd1b.xo1.nsg13_lv_pmos[ids] @n.xdut.xd1b.xo2.nsg13_lv_nmos[ids]
save @n.xdut.xd2a.xo1.nsg13_hv_pmos[ids] @n.xdut.xd2a.xo2.nsg13_hv_nmos[ids]
save @n.xdut.xd2a.xo3.nsg13_hv_pmos[ids] @n.xdut.xd2a.xo4.nsg13_hv_nmos[ids]
save @n.xdut.xd2b.xo1.nsg13_hv_pmos[ids] @n.xdut.xd2b.xo2.nsg13_hv_nmos[ids]
save @n.xdut.xd2b.xo3.nsg13_hv_pmos[ids] @n.xdut.xd2b.xo4.nsg13_hv_nmos[ids]
save @n.xcore.xn2a.nsg13_hv_nmos[ids] @n.xcore.xn2b.nsg13_hv_nmos[ids]
save @n.xcore.xp2a.nsg13_hv_pmos[ids] @n.xcore.xp2b.nsg13_hv_pmos[ids]
tran 0.1n 7.5u 0 1n
rusage time

* windows: regulation, VMID = VDD - 0.4 V, VMID = 2 x VDD
* Each window holds whole periods and starts 10 ns before a pump event. The
* figures come from integrals over windows, so no measure can go stale.
let thalf = thalf_run
let vddc = vdd_run
let reg_from = 1.5u - 10n
let reg_events = 8
let reg_to = reg_from + reg_events*thalf
let low_to = 6u - 10n
let high_from = 6.5u - 10n
let high_to = high_from + 4*thalf
let w_reg = (time ge reg_from)*(time lt reg_to)
let w_high = (time ge high_from)*(time lt high_to)
let q = integ(v(vmid)*w_reg)
let vmid_reg = q[length(q) - 1]/(reg_to - reg_from)

* crossing gaps and B2 edges, event by event
* Events alternate, starting with B1A and B2A rising. The time that a plate
* spends on its starting side of 50% in the event's window gives its crossing,
* and the time between 10% and 90% of VMID gives the B2 edge. A ramp 5% of
* the swing wide in place of a step interpolates between time points.
let half1 = vddc/2
let half2 = vmid_reg/2
let low2 = 0.1*vmid_reg
let high2 = 0.9*vmid_reg
let gap1 = 0
let gap2 = 0
let edge2 = 0
let k = 0
while k < reg_events
  let t_from = reg_from + k*thalf
  let w = (time ge t_from)*(time lt t_from + thalf)
  let up = 1 - 2*(k - 2*floor(k/2))
  let r1a = (half1 - v(b1a))*up/(0.05*vddc) + 0.5
  let r1b = (v(b1b) - half1)*up/(0.05*vddc) + 0.5
  let r2a = (half2 - v(b2a))*up/(0.05*vmid_reg) + 0.5
  let r2b = (v(b2b) - half2)*up/(0.05*vmid_reg) + 0.5
  let side1 = (abs(r1a) - abs(r1a - 1)) - (abs(r1b) - abs(r1b - 1))
  let side2 = (abs(r2a) - abs(r2a - 1)) - (abs(r2b) - abs(r2b - 1))
  let q1 = integ(side1*w)
  let q2 = integ(side2*w)
  let gap = abs(q1[length(q1) - 1])/2
  let gap1 = (gap1 + gap + abs(gap1 - gap))/2
  let gap = abs(q2[length(q2) - 1])/2
  let gap2 = (gap2 + gap + abs(gap2 - gap))/2
  foreach out b2a b2b
    let r10 = (v($out) - low2)/(0.05*vmid_reg) + 0.5
    let r90 = (v($out) - high2)/(0.05*vmid_reg) + 0.5
    let inside = ((abs(r10) - abs(r10 - 1)) - (abs(r90) - abs(r90 - 1)))/2
    let q3 = integ(inside*w)
    let edge = q3[length(q3) - 1]
    let edge2 = (edge2 + edge + abs(edge2 - edge))/2
  end
  let k = k + 1
end
let cross_gap1_ns = 1e9*gap1
let cross_gap2_ns = 1e9*gap2
let b2_edge_ns = 1e9*edge2

* shoot-through, from the last-stage currents
* Charge that flows while both the pull-up and the pull-down of one output
* carry more than 10 uA, per edge, so that the leakage of the off device at
* fast and hot is left out. The model gives the channel current as a
* magnitude.
let ip1a = abs(@n.xdut.xd1a.xo1.nsg13_lv_pmos[ids])
let in1a = abs(@n.xdut.xd1a.xo2.nsg13_lv_nmos[ids])
let ip1b = abs(@n.xdut.xd1b.xo1.nsg13_lv_pmos[ids])
let in1b = abs(@n.xdut.xd1b.xo2.nsg13_lv_nmos[ids])
let ip2a = abs(@n.xdut.xd2a.xo1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xd2a.xo3.nsg13_hv_pmos[ids])
let in2a = abs(@n.xdut.xd2a.xo2.nsg13_hv_nmos[ids]) + abs(@n.xdut.xd2a.xo4.nsg13_hv_nmos[ids])
let ip2b = abs(@n.xdut.xd2b.xo1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xd2b.xo3.nsg13_hv_pmos[ids])
let in2b = abs(@n.xdut.xd2b.xo2.nsg13_hv_nmos[ids]) + abs(@n.xdut.xd2b.xo4.nsg13_hv_nmos[ids])
let shoot = 0
foreach out 1a 1b 2a 2b
  let both = (ip$out + in$out - abs(ip$out - in$out))/2
  let q = integ(both*(both gt 10u)*w_reg)
  let charge = q[length(q) - 1]/reg_events
  let shoot = (shoot + charge + abs(shoot - charge))/2
end
let shoot_through_pc = 1e12*shoot

* supply currents over whole periods
* Both include the charge that the output stages pass to the plates. What
* the block draws for itself (gates, predrivers, shifters, delays) is the
* rest, given per pump event.
let q = integ(i(vidd)*w_reg)
let idd_ua = 1e6*q[length(q) - 1]/(reg_to - reg_from)
let q_out = integ((ip1a + ip1b)*w_reg)
let own_vdd_pc = 1e12*(q[length(q) - 1] - q_out[length(q_out) - 1])/reg_events
let q = integ(i(vimid)*w_reg)
let imid_ua = 1e6*q[length(q) - 1]/(reg_to - reg_from)
let q_out = integ((ip2a + ip2b)*w_reg)
let own_vmid_pc = 1e12*(q[length(q) - 1] - q_out[length(q_out) - 1])/reg_events

* stress over every lsdrv net
* Each MOS terminal lies on one of these nets, so the spread between the
* highest and the lowest of them at each instant bounds every terminal pair.
let top = v(vmid)
let bottom = 0*v(vmid)
foreach net vdd b1a b1b b2a b2b xdut.y2a xdut.x2a xdut.y2b xdut.x2b
  let top = (top + v($net) + abs(top - v($net)))/2
  let bottom = (bottom + v($net) - abs(bottom - v($net)))/2
end
foreach net pp pm pb gp nn nm gn noff
  let node = v(xdut.xd1a.$net)
  let top = (top + node + abs(top - node))/2
  let bottom = (bottom + node - abs(bottom - node))/2
end
foreach net pp pm pb gp nn nm gn noff
  let node = v(xdut.xd1b.$net)
  let top = (top + node + abs(top - node))/2
  let bottom = (bottom + node - abs(bottom - node))/2
end
foreach net pp pm pb gp nn nm1 nm2 gn nfm noff pon ponl qp qm qb gpa gnl qn rm gna
  let node = v(xdut.xd2a.$net)
  let top = (top + node + abs(top - node))/2
  let bottom = (bottom + node - abs(bottom - node))/2
end
foreach net pp pm pb gp nn nm1 nm2 gn nfm noff pon ponl qp qm qb gpa gnl qn rm gna
  let node = v(xdut.xd2b.$net)
  let top = (top + node + abs(top - node))/2
  let bottom = (bottom + node - abs(bottom - node))/2
end
let spread = top - bottom
let stress_ratio = vecmax(spread*w_reg)/vddc
let stress_ratio_high = vecmax(spread*w_high)/vddc

* stage-2 top plates against V+ and VMID
let above = (v(xcore.t2a) + v(xcore.t2b) + abs(v(xcore.t2a) - v(xcore.t2b)))/2 - v(vplus)
let below = v(vmid) - (v(xcore.t2a) + v(xcore.t2b) - abs(v(xcore.t2a) - v(xcore.t2b)))/2
let top2_above_vplus = vecmax(above*w_reg - 10*(1 - w_reg))
let top2_below_vmid = vecmax(below*w_reg - 10*(1 - w_reg))
let top2_above_vplus_high = vecmax(above*w_high - 10*(1 - w_high))
let top2_below_vmid_high = vecmax(below*w_high - 10*(1 - w_high))

* reverse charge through the stage-2 switches
* The direction of each switch current is taken from the voltage across it.
let is1 = abs(@n.xcore.xn2a.nsg13_hv_nmos[ids])*(v(vmid) - v(xcore.t2a))/(abs(v(vmid) - v(xcore.t2a)) + 1e-9)
let is2 = abs(@n.xcore.xn2b.nsg13_hv_nmos[ids])*(v(vmid) - v(xcore.t2b))/(abs(v(vmid) - v(xcore.t2b)) + 1e-9)
let is3 = abs(@n.xcore.xp2a.nsg13_hv_pmos[ids])*(v(xcore.t2a) - v(vplus))/(abs(v(xcore.t2a) - v(vplus)) + 1e-9)
let is4 = abs(@n.xcore.xp2b.nsg13_hv_pmos[ids])*(v(xcore.t2b) - v(vplus))/(abs(v(xcore.t2b) - v(vplus)) + 1e-9)
let reverse_charge2_pct = 0
let reverse_charge2_high_pct = 0
foreach k 1 2 3 4
  let forward = (is$k + abs(is$k))/2
  let backward = (abs(is$k) - is$k)/2
  let qf = integ(forward*w_reg)
  let qb = integ(backward*w_reg)
  let r = 100*qb[length(qb) - 1]/qf[length(qf) - 1]
  let reverse_charge2_pct = (reverse_charge2_pct + r + abs(reverse_charge2_pct - r))/2
  let qf = integ(forward*w_high)
  let qb = integ(backward*w_high)
  let r = 100*qb[length(qb) - 1]/qf[length(qf) - 1]
  let reverse_charge2_high_pct = (reverse_charge2_high_pct + r + abs(reverse_charge2_high_pct - r))/2
end

* swing at the ends of the last two half-cycles
* Each output must be above 90% of VMID at the end of one and below 10% at the
* end of the other, averaged over the last 4 ns before the next edge.
let works_low_vmid = 1
let works_high_vmid = 1
foreach out b2a b2b
  foreach t_end $&low_to $&high_to
    let w1 = (time ge $t_end - 6n)*(time lt $t_end - 2n)
    let w2 = (time ge $t_end - thalf - 6n)*(time lt $t_end - thalf - 2n)
    let q1 = integ(v($out)*w1)
    let q2 = integ(v($out)*w2)
    let qm = integ(v(vmid)*w1)
    let v1 = q1[length(q1) - 1]/4n
    let v2 = q2[length(q2) - 1]/4n
    let level = qm[length(qm) - 1]/4n
    let vhi = (v1 + v2 + abs(v1 - v2))/2
    let vlo = (v1 + v2 - abs(v1 - v2))/2
    let ok = (vhi gt 0.9*level)*(vlo lt 0.1*level)
    if $t_end < 6.1u
      let works_low_vmid = works_low_vmid*ok
    else
      let works_high_vmid = works_high_vmid*ok
    end
  end
end

* report
echo "cross_gap1_ns = $&cross_gap1_ns"
echo "cross_gap2_ns = $&cross_gap2_ns"
echo "b2_edge_ns = $&b2_edge_ns"
echo "shoot_through_pc = $&shoot_through_pc"
echo "idd_ua = $&idd_ua"
echo "imid_ua = $&imid_ua"
echo "own_vdd_pc = $&own_vdd_pc"
echo "own_vmid_pc = $&own_vmid_pc"
echo "stress_ratio = $&stress_ratio"
echo "stress_ratio_high = $&stress_ratio_high"
echo "top2_above_vplus = $&top2_above_vplus"
echo "top2_below_vmid = $&top2_below_vmid"
echo "top2_above_vplus_high = $&top2_above_vplus_high"
echo "top2_below_vmid_high = $&top2_below_vmid_high"
echo "reverse_charge2_pct = $&reverse_charge2_pct"
echo "reverse_charge2_high_pct = $&reverse_charge2_high_pct"
echo "works_low_vmid = $&works_low_vmid"
echo "works_high_vmid = $&works_high_vmid"
.endc
.end
