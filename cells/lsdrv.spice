* kawa-boost level shifters and drivers
.subckt lsdrv VDD VSS VMID P1 P2 P3 P4 B1A B1B B2A B2B

* Break-before-make driver on VDD. Input a is the phase and an its complement,
* switching at the same instant. The output PMOS gate falls only once the
* output NMOS gate is low, and the NMOS gate rises only once the PMOS gate is high.
* In every stack the input that turns off first sits next to the rail, so
* that no floating inner node is kicked beyond the rails by a later input.
.subckt lsdrv_low a an out vdd vss
* PMOS gate: NAND(a, noff), two inverters
xpa1 pp a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpa2 pp noff vdd vdd sg13_lv_pmos w=2u l=0.13u
xpa3 pp noff pm vss sg13_lv_nmos w=2u l=0.13u
xpa4 pm a vss vss sg13_lv_nmos w=2u l=0.13u
xpb1 pb pp vdd vdd sg13_lv_pmos w=6u l=0.13u
xpb2 pb pp vss vss sg13_lv_nmos w=3u l=0.13u
xpc1 gp pb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4  $ fanout about 10 into the output gate
xpc2 gp pb vss vss sg13_lv_nmos w=12u l=0.13u ng=2

* NMOS gate: NAND(an, gp), one inverter
xna1 nn an vdd vdd sg13_lv_pmos w=2u l=0.13u
xna2 nn gp vdd vdd sg13_lv_pmos w=2u l=0.13u
xna3 nn gp nm vss sg13_lv_nmos w=2u l=0.13u
xna4 nm an vss vss sg13_lv_nmos w=2u l=0.13u
xnb1 gn nn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ output NMOS gate is 2.5 times smaller
xnb2 gn nn vss vss sg13_lv_nmos w=4u l=0.13u

* NMOS-off sense
xnf1 noff gn vdd vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, drives one gate
xnf2 noff gn vss vss sg13_lv_nmos w=0.5u l=0.13u

* output
xo1 out gp vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48  $ 9 ohm, small beside the stage-1 switches
xo2 out gn vss vss sg13_lv_nmos w=96u l=0.13u ng=16  $ 7 ohm
.ends lsdrv_low

* Same on VMID with sg13_hv devices. Inputs y (phase) and x (complement)
* come from a level shifter, where each falls fast and rises slowly, so each
* turn-off starts from a falling input. A main pair of about 1 mA sets the
* slew into the 25 pF plate. An assist pair follows about 35 ns later through
* an RC delay and finishes the edge when VMID is below VDD, where the main
* pair is in weak inversion.
.subckt lsdrv_high y x out vmid vss
* main PMOS gate: NAND(y, noff), two inverters
xpa1 pp y vmid vmid sg13_hv_pmos w=1u l=0.4u
xpa2 pp noff vmid vmid sg13_hv_pmos w=1u l=0.4u
xpa3 pp noff pm vss sg13_hv_nmos w=1u l=0.45u
xpa4 pm y vss vss sg13_hv_nmos w=1u l=0.45u
xpb1 pb pp vmid vmid sg13_hv_pmos w=2u l=0.4u
xpb2 pb pp vss vss sg13_hv_nmos w=1u l=0.45u
xpc1 gp pb vmid vmid sg13_hv_pmos w=8u l=0.4u ng=2  $ holds gp when the plate kicks the output
xpc2 gp pb vss vss sg13_hv_nmos w=2u l=0.45u

* main NMOS gate: NAND(x, gp, gpa), one inverter
xna1 nn x vmid vmid sg13_hv_pmos w=1u l=0.4u
xna2 nn gp vmid vmid sg13_hv_pmos w=1u l=0.4u
xna3 nn gpa vmid vmid sg13_hv_pmos w=1u l=0.4u
xna4 nn gpa nm1 vss sg13_hv_nmos w=1.5u l=0.45u  $ three in series
xna5 nm1 gp nm2 vss sg13_hv_nmos w=1.5u l=0.45u
xna6 nm2 x vss vss sg13_hv_nmos w=1.5u l=0.45u
xnb1 gn nn vmid vmid sg13_hv_pmos w=2u l=0.4u
xnb2 gn nn vss vss sg13_hv_nmos w=1u l=0.45u

* NMOS-off sense: NOR(gn, gna)
xnf1 nfm gn vmid vmid sg13_hv_pmos w=2u l=0.4u
xnf2 noff gna nfm vmid sg13_hv_pmos w=2u l=0.4u
xnf3 noff gn vss vss sg13_hv_nmos w=0.5u l=0.45u  $ weak, so noff rises only once gn is well down
xnf4 noff gna vss vss sg13_hv_nmos w=0.5u l=0.45u

* PMOS-on sense and its delay
xps1 pon gp vmid vmid sg13_hv_pmos w=2u l=0.4u  $ charges the RC at VMID = VDD - 0.4 V
xps2 pon gp vss vss sg13_hv_nmos w=1u l=0.45u
xrp pon ponl vss rhigh w=0.5u l=300u  $ 0.9 Mohm with 0.1 pF, assist about 35 ns late
xcp ponl vss cap_cmim w=8.16u l=8.16u

* assist PMOS gate: NAND(pon, ponl), two inverters
xqa1 qp pon vmid vmid sg13_hv_pmos w=0.5u l=0.4u
xqa2 qp ponl vmid vmid sg13_hv_pmos w=0.3u l=4u  $ starved, the slow input would draw crowbar current
xqa3 qp ponl qm vss sg13_hv_nmos w=2u l=0.45u  $ strong, so the NAND trips early on the slow input
xqa4 qm pon vss vss sg13_hv_nmos w=2u l=0.45u
xqb1 qb qp vmid vmid sg13_hv_pmos w=2u l=0.4u
xqb2 qb qp vss vss sg13_hv_nmos w=1u l=0.45u
xqc1 gpa qb vmid vmid sg13_hv_pmos w=8u l=0.4u  $ fanout about 8 into the assist gate
xqc2 gpa qb vss vss sg13_hv_nmos w=4u l=0.45u

* NMOS-on delay
xrn gn gnl vss rhigh w=0.5u l=300u
xcn gnl vss cap_cmim w=8.16u l=8.16u

* assist NMOS gate: NAND(gn, gnl), one inverter
xra1 qn gn vmid vmid sg13_hv_pmos w=0.5u l=0.4u
xra2 qn gnl vmid vmid sg13_hv_pmos w=0.3u l=4u  $ starved, as xqa2
xra3 qn gnl rm vss sg13_hv_nmos w=2u l=0.45u
xra4 rm gn vss vss sg13_hv_nmos w=2u l=0.45u
xrb1 gna qn vmid vmid sg13_hv_pmos w=6u l=0.4u  $ fanout about 8 into the assist gate
xrb2 gna qn vss vss sg13_hv_nmos w=3u l=0.45u

* main pair, slew-limited
xo1 out gp vmid vmid sg13_hv_pmos w=16u l=0.4u ng=2  $ about 1.3 mA at VMID = 2.1 V
xo2 out gn vss vss sg13_hv_nmos w=5.5u l=0.45u  $ matched to xo1, so the pair crosses at 50%

* assist pair, sized for 90% of VMID within a half-cycle at VMID = VDD - 0.4 V, typical
xo3 out gpa vmid vmid sg13_hv_pmos w=60u l=0.4u ng=6
xo4 out gna vss vss sg13_hv_nmos w=20u l=0.45u ng=2
.ends lsdrv_high

* Cross-coupled shifter from VDD to VMID. Input a pulls x low, an pulls y low.
* The half-size dummies, gated by the other input, cancel the channel charge
* that a turning-off pull-down dumps into its low output, which would otherwise
* kick it below VSS.
.subckt lsdrv_shift a an y x vmid vss
xn1 x a vss vss sg13_hv_nmos w=2u l=0.45u  $ three times the PMOS current at VMID = 2 x VDD, slow
xn2 y an vss vss sg13_hv_nmos w=2u l=0.45u
xn3 x an x vss sg13_hv_nmos w=1u l=0.45u
xn4 y a y vss sg13_hv_nmos w=1u l=0.45u
xp1 x y vmid vmid sg13_hv_pmos w=0.6u l=1u  $ long, so the NMOS wins at VMID = 2 x VDD
xp2 y x vmid vmid sg13_hv_pmos w=0.6u l=1u
.ends lsdrv_shift

* stage 1
xd1a P1 P2 B1A VDD VSS lsdrv_low
xd1b P2 P1 B1B VDD VSS lsdrv_low

* stage 2
xs2a P3 P4 y2a x2a VMID VSS lsdrv_shift
xs2b P4 P3 y2b x2b VMID VSS lsdrv_shift
xd2a y2a x2a B2A VMID VSS lsdrv_high
xd2b y2b x2b B2B VMID VSS lsdrv_high

* wire estimates
cw1 P1 VSS 5f
cw2 P2 VSS 5f
cw3 P3 VSS 5f
cw4 P4 VSS 5f
cw5 y2a VSS 2f
cw6 x2a VSS 2f
cw7 y2b VSS 2f
cw8 x2b VSS 2f
cw9 B1A VSS 20f
cw10 B1B VSS 20f
cw11 B2A VSS 20f
cw12 B2B VSS 20f
.ends lsdrv
