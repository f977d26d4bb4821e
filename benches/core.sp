doubler core testbench

* case selection
* By default the run starts near the settled state, from levels held until
* just before pumping. startup=1 ramps VDD instead and starts pumping at
* 12.06 us. skip=N pumps one half-cycle in N from V+ = 3.0 V, with stage 1
* pumping every half-cycle if stage1_free=1. drivers=0 swaps the lsdrv block
* for inverter chains, which simulate about eight times faster.
.param startup=0
.param skip=1
.param stage1_free=0
.param drivers=1
.param iload=51u

* timing and windows
.param thalf={1/fclk}
.param tramp=10u
.param tpump={startup == 1 ? 12.06u : 0.56u}
.param nwindow={skip > 1 ? 8*skip : 8}
.param nhalf={startup == 1 ? 128 : skip > 1 ? 2*skip + nwindow : 80 + nwindow}
.param tend={tpump + thalf*nhalf}

* near-settled levels, or the regulated ones for skip mode
.param vmid0={skip > 1 ? 1.94 + (vdd - 1.08)*4/3 : 2*vdd - 0.18}
.param vplus0={skip > 1 ? 3.0 : 4*vdd - 0.96}

* values for the control section
.csparam startup_run={startup}
.csparam skip_run={skip}
.csparam stage1_free_run={stage1_free}
.csparam drivers_run={drivers}
.csparam iload_run={iload}
.csparam vdd_run={vdd}
.csparam thalf_run={thalf}
.csparam nwindow_run={nwindow}
.csparam tend_run={tend}
.csparam tstop_run={tend + 20n}

.include cells/doubler_core.spice
.include cells/lsdrv.spice

* supply through 1 ohm
vsupply vsup 0 pwl(0 {startup == 1 ? 0 : vdd} {tramp} {vdd})
rsupply vsup vdd 1

xdut vdd 0 vmid vplus b1a b1b b2a b2b doubler_core

* near-settled start, branch A refilled
* VMID, V+, the top plates and the driver outputs are pulled to their levels
* through 100 ohm and let go over 10 ns, 100 ns before pumping starts. This
* replaces .ic, with which the operating point needed source stepping at slow
* and the transient fallback at typical.
.param t_release={tpump - 100n}
.if (startup == 0)
bhold_vmid vmid 0 i=(v(vmid) - {vmid0})/100*min(1, max(0, ({t_release} - time)/10n))
bhold_vplus vplus 0 i=(v(vplus) - {vplus0})/100*min(1, max(0, ({t_release} - time)/10n))
bhold_t1a xdut.t1a 0 i=(v(xdut.t1a) - {vdd})/100*min(1, max(0, ({t_release} - time)/10n))
bhold_t1b xdut.t1b 0 i=(v(xdut.t1b) - {vmid0})/100*min(1, max(0, ({t_release} - time)/10n))
bhold_t2a xdut.t2a 0 i=(v(xdut.t2a) - {vmid0})/100*min(1, max(0, ({t_release} - time)/10n))
bhold_t2b xdut.t2b 0 i=(v(xdut.t2b) - {vplus0})/100*min(1, max(0, ({t_release} - time)/10n))
bhold_b1a b1a 0 i=v(b1a)/100*min(1, max(0, ({t_release} - time)/10n))
bhold_b1b b1b 0 i=(v(b1b) - {vdd})/100*min(1, max(0, ({t_release} - time)/10n))
bhold_b2a b2a 0 i=v(b2a)/100*min(1, max(0, ({t_release} - time)/10n))
bhold_b2b b2b 0 i=(v(b2b) - {vmid0})/100*min(1, max(0, ({t_release} - time)/10n))
.endif

* first guess of the operating point
* From a zero guess the first Newton solve fails with the lsdrv block in
* place, and with only some of its nodes guessed it succeeds at some corners
* only, so every inner node of the four drivers is guessed at its level.
* Branch A refills, so P1 and P3 are low. With the supply off, the rails are
* guessed at zero.
.if (startup == 0)
.if (drivers == 1)
.nodeset v(xdrv.xd1a.pp)={vdd} v(xdrv.xd1a.noff)=0 v(xdrv.xd1a.pm)=0 v(xdrv.xd1a.pb)=0 v(xdrv.xd1a.gp)={vdd} v(xdrv.xd1a.nn)=0
+ v(xdrv.xd1a.nm)=0 v(xdrv.xd1a.gn)={vdd}
.nodeset v(xdrv.xd1b.pp)=0 v(xdrv.xd1b.noff)={vdd} v(xdrv.xd1b.pm)=0 v(xdrv.xd1b.pb)={vdd} v(xdrv.xd1b.gp)=0 v(xdrv.xd1b.nn)={vdd}
+ v(xdrv.xd1b.nm)=0 v(xdrv.xd1b.gn)=0
.nodeset v(xdrv.x2a)={vmid0} v(xdrv.y2a)=0 v(xdrv.x2b)=0 v(xdrv.y2b)={vmid0}
.nodeset v(xdrv.xd2a.pp)={vmid0} v(xdrv.xd2a.noff)=0 v(xdrv.xd2a.pm)=0 v(xdrv.xd2a.pb)=0 v(xdrv.xd2a.gp)={vmid0} v(xdrv.xd2a.nn)=0
+ v(xdrv.xd2a.gpa)={vmid0} v(xdrv.xd2a.nm1)=0 v(xdrv.xd2a.nm2)=0 v(xdrv.xd2a.gn)={vmid0} v(xdrv.xd2a.nfm)={vmid0} v(xdrv.xd2a.gna)={vmid0}
+ v(xdrv.xd2a.pon)=0 v(xdrv.xd2a.ponl)=0 v(xdrv.xd2a.qp)={vmid0} v(xdrv.xd2a.qm)=0 v(xdrv.xd2a.qb)=0 v(xdrv.xd2a.gnl)={vmid0}
+ v(xdrv.xd2a.qn)=0 v(xdrv.xd2a.rm)=0
.nodeset v(xdrv.xd2b.pp)=0 v(xdrv.xd2b.noff)={vmid0} v(xdrv.xd2b.pm)=0 v(xdrv.xd2b.pb)={vmid0} v(xdrv.xd2b.gp)=0 v(xdrv.xd2b.nn)={vmid0}
+ v(xdrv.xd2b.gpa)=0 v(xdrv.xd2b.nm1)=0 v(xdrv.xd2b.nm2)=0 v(xdrv.xd2b.gn)=0 v(xdrv.xd2b.nfm)={vmid0} v(xdrv.xd2b.gna)=0
+ v(xdrv.xd2b.pon)={vmid0} v(xdrv.xd2b.ponl)={vmid0} v(xdrv.xd2b.qp)=0 v(xdrv.xd2b.qm)=0 v(xdrv.xd2b.qb)={vmid0} v(xdrv.xd2b.gnl)=0
+ v(xdrv.xd2b.qn)={vmid0} v(xdrv.xd2b.rm)=0
.endif
.else
.nodeset v(vmid)=0 v(vplus)=0
.endif

* load, full current only above 0.2 V
bload vplus 0 i={iload}*tanh(max(v(vplus),0)/0.05)

* clock, held high until pumping starts
vclk clk 0 pulse(1 0 {tpump} 2n 2n {thalf/2-2n} {thalf})
aclk [clk] [clk_d] adc
ainv clk_d clkn_d inv
ahigh one_d high
alow nul_d low

* pump request around every skip-th CLK falling edge
vpump pump 0 pulse(0 1 {tpump - thalf/2} 1n 1n {thalf - 2n} {skip*thalf})
apump [pump] [pump_d] adc

* toggle the phases on the CLK falling edge
* The gates are high for the half-cycle after each pumped edge, so the
* charge count leaves out leakage while the pump is still.
atog2 pump_d clkn_d nul_d nul_d ph2_d ph2b_d tff
agate2 pump_d clkn_d nul_d nul_d gate2_d gate2b_d dff
.if (stage1_free == 1)
atog1 one_d clkn_d nul_d nul_d ph1_d ph1b_d tff
agate1 one_d clkn_d nul_d nul_d gate1_d gate1b_d dff
.else
atog1 pump_d clkn_d nul_d nul_d ph1_d ph1b_d tff
agate1 pump_d clkn_d nul_d nul_d gate1_d gate1b_d dff
.endif
aph [ph1_d ph2_d gate1_d gate2_d] [ph1 ph2 gate1 gate2] dac

.model adc adc_bridge(in_low=0.49 in_high=0.51)
.model dac dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)
.model inv d_inverter(rise_delay=0.1n fall_delay=0.1n)
.model high d_pullup
.model low d_pulldown
.model dff d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.1n fall_delay=0.1n)
.model tff d_tff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.1n fall_delay=0.1n)

* phase sources through 1 kohm
* P1 high drives B1A high and P3 high drives B2A high. The chains need P3
* and P4 at VMID level, the lsdrv block takes them at VDD level.
bp1 p1 0 v=v(vdd)*v(ph1)
bp2 p2 0 v=v(vdd)*(1-v(ph1))
.if (drivers == 1)
bp3 p3 0 v=v(vdd)*v(ph2)
bp4 p4 0 v=v(vdd)*(1-v(ph2))
.else
bp3 p3 0 v=v(vmid)*v(ph2)
bp4 p4 0 v=v(vmid)*(1-v(ph2))
.endif
rp1 p1 d1a_in 1k
rp2 p2 d1b_in 1k
rp3 p3 d2a_in 1k
rp4 p4 d2b_in 1k

* inverter chain on VDD, about 10 ohm out
.subckt chain1 in out vdd vss
xn1 n1 in vss vss sg13_lv_nmos w=1u l=0.13u
xp1 n1 in vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xn2 n2 n1 vss vss sg13_lv_nmos w=5u l=0.13u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xp3 n3 n2 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12
xn4 out n3 vss vss sg13_lv_nmos w=96u l=0.13u ng=16
xp4 out n3 vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
.ends chain1

* inverter chain on VMID, last stage about 1 mA
.subckt chain2 in out vmid vss
xn1 n1 in vss vss sg13_hv_nmos w=1u l=0.45u
xp1 n1 in vmid vmid sg13_hv_pmos w=2.5u l=0.4u
xn2 n2 n1 vss vss sg13_hv_nmos w=1u l=0.45u
xp2 n2 n1 vmid vmid sg13_hv_pmos w=2.5u l=0.4u
xn3 n3 n2 vss vss sg13_hv_nmos w=2u l=0.45u
xp3 n3 n2 vmid vmid sg13_hv_pmos w=5u l=0.4u
xn4 out n3 vss vss sg13_hv_nmos w=5u l=0.45u
xp4 out n3 vmid vmid sg13_hv_pmos w=16u l=0.4u ng=2
.ends chain2

* bottom-plate drivers
.if (drivers == 1)
xdrv vdd 0 vmid d1a_in d1b_in d2a_in d2b_in b1a b1b b2a b2b lsdrv
.else
xd1a d1a_in b1a vdd 0 chain1
xd1b d1b_in b1b vdd 0 chain1
xd2a d2a_in b2a vmid 0 chain2
xd2b d2b_in b2b vmid 0 chain2
.endif

.control
save v(vdd) v(vmid) v(vplus) v(b1a) v(b1b) v(b2a) v(b2b) i(vsupply) v(gate1) v(gate2)
save v(xdut.t1a) v(xdut.t1b) v(xdut.t2a) v(xdut.t2b)
save @n.xdut.xn1a.nsg13_hv_nmos[ids] @n.xdut.xn1b.nsg13_hv_nmos[ids]
save @n.xdut.xp1a.nsg13_hv_pmos[ids] @n.xdut.xp1b.nsg13_hv_pmos[ids]
save @n.xdut.xn2a.nsg13_hv_nmos[ids] @n.xdut.xn2b.nsg13_hv_nmos[ids]
save @n.xdut.xp2a.nsg13_hv_pmos[ids] @n.xdut.xp2b.nsg13_hv_pmos[ids]
save @n.xdut.xn1a.nsg13_hv_nmos[vgs] @n.xdut.xn1a.nsg13_hv_nmos[vth]
save @n.xdut.xn1b.nsg13_hv_nmos[vgs] @n.xdut.xn1b.nsg13_hv_nmos[vth]
echo "progress: startup $&startup_run, skip $&skip_run, stage1_free $&stage1_free_run, drivers $&drivers_run"
tran 1n $&tstop_run 0 2n
* a run stopped short gives no figure
let t_now = 0
let t_now = time[length(time) - 1]
if t_now lt tstop_run - 1n
  echo "core: transient stopped at $&t_now s, no figures"
  quit 1
end
rusage time
write core.raw

* set the windows
* Every window is whole periods and ends where B1A starts to rise, so it
* covers as many events of each branch.
let tw2 = tend_run
let tw1 = tend_run - thalf_run*nwindow_run
let tw0 = tw1 - thalf_run*nwindow_run
let ta = tw2
let tb = tw2 - thalf_run

* collect the terminal pairs of the core MOS devices
let s1 = abs(v(vdd) - v(xdut.t1a))
let s2 = abs(v(vdd) - v(xdut.t1b))
let s3 = abs(v(xdut.t1a) - v(xdut.t1b))
let s4 = abs(v(vmid) - v(xdut.t1a))
let s5 = abs(v(vmid) - v(xdut.t1b))
let s6 = abs(v(vmid) - v(xdut.t2a))
let s7 = abs(v(vmid) - v(xdut.t2b))
let s8 = abs(v(xdut.t2a) - v(xdut.t2b))
let s9 = abs(v(vplus) - v(xdut.t2a))
let s10 = abs(v(vplus) - v(xdut.t2b))
let smax = s1
foreach k 2 3 4 5 6 7 8 9 10
  let smax = (smax + s$k + abs(smax - s$k))/2
end

* collect the well and drain junctions, forward positive
* p-wells at VDD and VMID, n-wells at VMID and VPLUS, isolation and
* n-wells against the substrate
let f1 = v(vdd) - v(xdut.t1a)
let f2 = v(vdd) - v(xdut.t1b)
let f3 = v(xdut.t1a) - v(vmid)
let f4 = v(xdut.t1b) - v(vmid)
let f5 = v(vmid) - v(xdut.t2a)
let f6 = v(vmid) - v(xdut.t2b)
let f7 = v(xdut.t2a) - v(vplus)
let f8 = v(xdut.t2b) - v(vplus)
let f9 = -v(vdd)
let f10 = -v(vmid)
let f11 = -v(vplus)
let fmax = f1
foreach k 2 3 4 5 6 7 8 9 10 11
  let fmax = (fmax + f$k + abs(fmax - f$k))/2
end
let f2low = (f5 + f6 + abs(f5 - f6))/2
let f2high = (f7 + f8 + abs(f7 - f8))/2

if startup_run = 1

* report the whole start-up
  meas tran m_stress max smax from=0 to=$&tw2
  meas tran m_forward max fmax from=0 to=$&tw2
  meas tran m_vmid_end avg v(vmid) from=$&tw1 to=$&tw2
  meas tran m_vplus_end avg v(vplus) from=$&tw1 to=$&tw2
  let stress_ratio_startup = m_stress/vdd_run
  echo "stress_ratio_startup = $&stress_ratio_startup"
  echo "forward_bias_startup = $&m_forward"
  echo "vmid_end = $&m_vmid_end"
  echo "vplus_end = $&m_vplus_end"

else

* measure stress and forward bias in the window
  meas tran m_stress max smax from=$&tw1 to=$&tw2
  meas tran m_forward max fmax from=$&tw1 to=$&tw2
  meas tran m_below max f2low from=$&tw1 to=$&tw2
  meas tran m_above max f2high from=$&tw1 to=$&tw2
  let stress_ratio = m_stress/vdd_run

* count forward and reverse charge through each switch
* The model gives the channel current as a magnitude, so its direction is
* taken from the voltage across the switch.
  let i1 = @n.xdut.xn1a.nsg13_hv_nmos[ids]*(v(vdd) - v(xdut.t1a))/(abs(v(vdd) - v(xdut.t1a)) + 1e-9)
  let i2 = @n.xdut.xn1b.nsg13_hv_nmos[ids]*(v(vdd) - v(xdut.t1b))/(abs(v(vdd) - v(xdut.t1b)) + 1e-9)
  let i3 = @n.xdut.xp1a.nsg13_hv_pmos[ids]*(v(xdut.t1a) - v(vmid))/(abs(v(xdut.t1a) - v(vmid)) + 1e-9)
  let i4 = @n.xdut.xp1b.nsg13_hv_pmos[ids]*(v(xdut.t1b) - v(vmid))/(abs(v(xdut.t1b) - v(vmid)) + 1e-9)
  let i5 = @n.xdut.xn2a.nsg13_hv_nmos[ids]*(v(vmid) - v(xdut.t2a))/(abs(v(vmid) - v(xdut.t2a)) + 1e-9)
  let i6 = @n.xdut.xn2b.nsg13_hv_nmos[ids]*(v(vmid) - v(xdut.t2b))/(abs(v(vmid) - v(xdut.t2b)) + 1e-9)
  let i7 = @n.xdut.xp2a.nsg13_hv_pmos[ids]*(v(xdut.t2a) - v(vplus))/(abs(v(xdut.t2a) - v(vplus)) + 1e-9)
  let i8 = @n.xdut.xp2b.nsg13_hv_pmos[ids]*(v(xdut.t2b) - v(vplus))/(abs(v(xdut.t2b) - v(vplus)) + 1e-9)
  let qf1 = 0
  let qr1 = 0
  let qf2 = 0
  let qr2 = 0
  foreach k 1 2 3 4 5 6 7 8
    if $k < 5
      let gate = v(gate1)
    else
      let gate = v(gate2)
    end
    let ifwd = gate*(i$k + abs(i$k))/2
    let irev = gate*(abs(i$k) - i$k)/2
    meas tran m_qf integ ifwd from=$&tw1 to=$&tw2
    meas tran m_qr integ irev from=$&tw1 to=$&tw2
    if $k < 5
      let qf1 = qf1 + m_qf
      let qr1 = qr1 + m_qr
    else
      let qf2 = qf2 + m_qf
      let qr2 = qr2 + m_qr
    end
    unlet m_qf m_qr
  end
  let reverse_charge_pct1 = 100*qr1/qf1
  let reverse_charge_pct2 = 100*qr2/qf2
  let reverse_charge_pct = (reverse_charge_pct1 + reverse_charge_pct2 + abs(reverse_charge_pct1 - reverse_charge_pct2))/2

  if skip_run = 1

* measure the settled levels
    meas tran m_vplus avg v(vplus) from=$&tw1 to=$&tw2
    meas tran m_vplus_before avg v(vplus) from=$&tw0 to=$&tw1
    meas tran m_vmid avg v(vmid) from=$&tw1 to=$&tw2
    meas tran m_idd avg i(vsupply) from=$&tw1 to=$&tw2
    let vplus_drift_mv = 1000*(m_vplus - m_vplus_before)
    let efficiency_pct = -100*iload_run*m_vplus/(vdd_run*m_idd)

* sample the top plates where each refill ends
* The overdrive comes from the model's own threshold at that instant.
    meas tran m_t1a find v(xdut.t1a) at=$&ta
    meas tran m_t1b find v(xdut.t1b) at=$&tb
    meas tran m_t2a find v(xdut.t2a) at=$&ta
    meas tran m_t2b find v(xdut.t2b) at=$&tb
    let od1a = @n.xdut.xn1a.nsg13_hv_nmos[vgs] - @n.xdut.xn1a.nsg13_hv_nmos[vth]
    let od1b = @n.xdut.xn1b.nsg13_hv_nmos[vgs] - @n.xdut.xn1b.nsg13_hv_nmos[vth]
    meas tran m_od1a find od1a at=$&ta
    meas tran m_od1b find od1b at=$&tb
    let overdrive_min = (m_od1a + m_od1b - abs(m_od1a - m_od1b))/2

    echo "vplus_open = $&m_vplus"
    echo "vmid = $&m_vmid"
    echo "vplus_drift_mv = $&vplus_drift_mv"
    echo "t1a_refill = $&m_t1a"
    echo "t1b_refill = $&m_t1b"
    echo "t2a_refill = $&m_t2a"
    echo "t2b_refill = $&m_t2b"
    echo "overdrive_min = $&overdrive_min"
    echo "efficiency_pct = $&efficiency_pct"

  else

* measure the skip-mode levels
    meas tran m_vplus_low min v(vplus) from=$&tw1 to=$&tw2
    meas tran m_vplus_high max v(vplus) from=$&tw1 to=$&tw2
    meas tran m_vmid avg v(vmid) from=$&tw1 to=$&tw2
    echo "vplus_low = $&m_vplus_low"
    echo "vplus_high = $&m_vplus_high"
    echo "vmid = $&m_vmid"

  end

  echo "stress_ratio = $&stress_ratio"
  echo "forward_bias_max = $&m_forward"
  echo "t2_below_vmid = $&m_below"
  echo "t2_above_vplus = $&m_above"
  echo "reverse_charge_pct1 = $&reverse_charge_pct1"
  echo "reverse_charge_pct2 = $&reverse_charge_pct2"
  echo "reverse_charge_pct = $&reverse_charge_pct"

end
.endc
.end
