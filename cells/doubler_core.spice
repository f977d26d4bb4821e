* kawa-boost doubler core
.subckt doubler_core VDD VSS VMID VPLUS B1A B1B B2A B2B

* stage 1 switches, NMOS in an isolated p-well at VDD
* With the p-well and isolation at VDD the refilling NMOS has no body
* effect, which leaves about 0.19 V of overdrive at the end of a refill at
* slow. With the p-well at VSS it falls to 0.01 V and V+ drops by 60 mV.
xn1a VDD T1B T1A VDD sg13_hv_nmos w=200u l=0.45u ng=20  $ about 130 ohm at the 0.9 V gate drive left at slow
xn1b VDD T1A T1B VDD sg13_hv_nmos w=200u l=0.45u ng=20
xp1a VMID T1B T1A VMID sg13_hv_pmos w=400u l=0.4u ng=40  $ about 170 ohm at slow
xp1b VMID T1A T1B VMID sg13_hv_pmos w=400u l=0.4u ng=40
xwell1 VDD VDD VSS isolbox w=30u l=30u  $ both stage-1 NMOS

* stage 2 switches, NMOS in an isolated p-well at VMID
* Kept small on purpose. Wider switches hold the old top-plate level longer
* while the slow B2 edges move, so more charge flows back. With 40 um NMOS
* the reverse charge reached 14% of each transfer at typical.
xn2a VMID T2B T2A VMID sg13_hv_nmos w=20u l=0.45u ng=2  $ settles 25 pF within the half-cycle after the B2 edge
xn2b VMID T2A T2B VMID sg13_hv_nmos w=20u l=0.45u ng=2
xp2a VPLUS T2B T2A VPLUS sg13_hv_pmos w=40u l=0.4u ng=4  $ twice the NMOS
xp2b VPLUS T2A T2B VPLUS sg13_hv_pmos w=40u l=0.4u ng=4
xwell2 VMID VMID VSS isolbox w=15u l=15u  $ both stage-2 NMOS

* stage 1 bottom-plate resistors
* They give the stage-1 plate edges a time constant of about 40 ns. At
* start-up the first edges must pass through the clamps below, and behind a
* 10 ohm driver they forward-biased the wells by 0.5 V at slow and 0.67 V
* at fast. Each transfer still settles well within the half-cycle.
xr1a B1A P1A VSS rppd w=20u l=15u  $ 200 ohm
xr1b B1B P1B VSS rppd w=20u l=15u

* stage 1 flying capacitors, 4 x 50 pF each
xc1a1 T1A P1A cap_cmim w=182.5u l=182.5u
xc1a2 T1A P1A cap_cmim w=182.5u l=182.5u
xc1a3 T1A P1A cap_cmim w=182.5u l=182.5u
xc1a4 T1A P1A cap_cmim w=182.5u l=182.5u
xc1b1 T1B P1B cap_cmim w=182.5u l=182.5u
xc1b2 T1B P1B cap_cmim w=182.5u l=182.5u
xc1b3 T1B P1B cap_cmim w=182.5u l=182.5u
xc1b4 T1B P1B cap_cmim w=182.5u l=182.5u

* stage 2 flying capacitors, 25 pF each
xc2a T2A B2A cap_cmim w=129.1u l=129.1u
xc2b T2B B2B cap_cmim w=129.1u l=129.1u

* VMID reservoir, 4 x 50 pF
xcm1 VMID VSS cap_cmim w=182.5u l=182.5u
xcm2 VMID VSS cap_cmim w=182.5u l=182.5u
xcm3 VMID VSS cap_cmim w=182.5u l=182.5u
xcm4 VMID VSS cap_cmim w=182.5u l=182.5u

* VPLUS load, 10 x 50 pF
xcl1 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcl2 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcl3 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcl4 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcl5 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcl6 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcl7 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcl8 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcl9 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcl10 VPLUS VSS cap_cmim w=182.5u l=182.5u

* VPLUS reservoir, 10 x 50 pF
xcr1 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcr2 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcr3 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcr4 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcr5 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcr6 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcr7 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcr8 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcr9 VPLUS VSS cap_cmim w=182.5u l=182.5u
xcr10 VPLUS VSS cap_cmim w=182.5u l=182.5u

* precharge diodes
* Sized for the 10 us supply ramp into 1.2 nF. Larger ones only add reverse
* leakage, which at 70 C the pump must pay back from VPLUS.
xdm VDD VMID VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=2  $ about 0.15 mA during the ramp
xdp VDD VPLUS VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=2  $ about 0.12 mA during the ramp
xdmp VMID VPLUS VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=5  $ stage-1 output while VPLUS lags

* stage 1 top-plate clamps, 200 fingers each
* Until VMID is well above VDD, neither switch of a branch can turn on
* within the window that the wells allow, so these carry the first edges.
* They hold 0.38 V at slow with the resistors above. Each finger adds
* reverse leakage from VMID to VDD.
xk1a1 VDD T1A VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10
xk1a2 VDD T1A VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10
xk1b1 VDD T1B VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10
xk1b2 VDD T1B VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10
xk1c1 T1A VMID VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10
xk1c2 T1A VMID VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10
xk1d1 T1B VMID VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10
xk1d2 T1B VMID VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10

* stage 2 top-plate clamps, 100 fingers each
* They carry the stage-2 swing while VPLUS lags VMID at start-up, and catch
* the top plates in skip mode, where a delivered branch holds only V+ - VMID.
* Slew-limited B2 edges alone left 0.58 V of forward bias in skip mode.
xk2a VMID T2A VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10
xk2b VMID T2B VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10
xk2c T2A VPLUS VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10
xk2d T2B VPLUS VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10

* bottom-plate estimates, 1% of the MIM value
cb1a P1A VSS 2p
cb1b P1B VSS 2p
cb2a B2A VSS 0.25p
cb2b B2B VSS 0.25p

* wire estimates
cw1a B1A VSS 0.1p
cw1b B1B VSS 0.1p
cw2a B2A VSS 0.1p
cw2b B2B VSS 0.1p
cwt1a T1A VSS 0.2p
cwt1b T1B VSS 0.2p
cwt2a T2A VSS 0.1p
cwt2b T2B VSS 0.1p
cwm VMID VSS 0.3p
cwp VPLUS VSS 0.3p

.ends doubler_core
