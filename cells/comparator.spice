* StrongARM comparator with trim DAC
.subckt comparator VDD VSS INP INN CKC CAL T5 T4 T3 T2 T1 T0 DEC

* clock buffers, minimum size
* The StrongARM clock lags CKC by four stages, so the input switches open
* before the tail turns on.
xckc_low_n ckc_low CKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xckc_low_p ckc_low CKC VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xckc_mid_n ckc_mid ckc_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xckc_mid_p ckc_mid ckc_low VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xckc_late_n ckc_late ckc_mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xckc_late_p ckc_late ckc_mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclock_n clock ckc_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclock_p clock ckc_late VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* sampling switch drive, one NOR and inverter per switch, minimum size
xcal_n cal_low CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcal_p cal_low CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnor_inp_n1 track_inp CKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor_inp_n2 track_inp CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor_inp_p1 nor_inp_stack CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnor_inp_p2 track_inp CKC nor_inp_stack VDD sg13_lv_pmos w=0.6u l=0.13u
xinv_inp_n track_inp_low track_inp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinv_inp_p track_inp_low track_inp VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnor_ref_n1 track_ref CKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor_ref_n2 track_ref cal_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor_ref_p1 nor_ref_stack cal_low VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnor_ref_p2 track_ref CKC nor_ref_stack VDD sg13_lv_pmos w=0.6u l=0.13u
xinv_ref_n track_ref_low track_ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinv_ref_p track_ref_low track_ref VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnor_minus_n1 track_minus CKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor_minus_n2 track_minus VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor_minus_p1 nor_minus_stack VSS VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnor_minus_p2 track_minus CKC nor_minus_stack VDD sg13_lv_pmos w=0.6u l=0.13u
xinv_minus_n track_minus_low track_minus VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinv_minus_p track_minus_low track_minus VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* input sampling switches, identical on both sides
* They track while CKC is low and hold through the decision, so the kickback
* stays on the gates and TAP and VREF see no charge that depends on CAL.
* settles the gate in a few ns at 0.6 V
xplus_inp_n plus track_inp INP VSS sg13_lv_nmos w=0.5u l=0.13u
xplus_inp_p plus track_inp_low INP VDD sg13_lv_pmos w=0.5u l=0.13u
xplus_inn_n plus track_ref INN VSS sg13_lv_nmos w=0.5u l=0.13u
xplus_inn_p plus track_ref_low INN VDD sg13_lv_pmos w=0.5u l=0.13u
xminus_inn_n minus track_minus INN VSS sg13_lv_nmos w=0.5u l=0.13u
xminus_inn_p minus track_minus_low INN VDD sg13_lv_pmos w=0.5u l=0.13u
* always off, matches the idle switch of the positive side
xminus_inp_n minus VSS INP VSS sg13_lv_nmos w=0.5u l=0.13u
xminus_inp_p minus VDD INP VDD sg13_lv_pmos w=0.5u l=0.13u

* reference decoupling, bottom plate on VSS
* 2 pF, the sampling charge settles through 10 kohm in reset
* Four 18 um units, because the kit's MIM is at most 30 um on a side.
xdecouple0 INN VSS cap_cmim w=18u l=18u
xdecouple1 INN VSS cap_cmim w=18u l=18u
xdecouple2 INN VSS cap_cmim w=18u l=18u
xdecouple3 INN VSS cap_cmim w=18u l=18u

* StrongARM
* sets the LSB against the trim fingers, 2.0 mV offset sigma
xpair_plus drain_plus plus tail VSS sg13_lv_nmos w=14.6u l=0.5u ng=4
xpair_minus drain_minus minus tail VSS sg13_lv_nmos w=14.6u l=0.5u ng=4
* long, so its offset divided by the pair gain stays well below the pair offset
xlatch_n_plus out_plus out_minus drain_plus VSS sg13_lv_nmos w=1u l=0.5u
xlatch_n_minus out_minus out_plus drain_minus VSS sg13_lv_nmos w=1u l=0.5u
xlatch_p_plus out_plus out_minus VDD VDD sg13_lv_pmos w=1u l=0.5u
xlatch_p_minus out_minus out_plus VDD VDD sg13_lv_pmos w=1u l=0.5u
* resets within 10 ns
xreset_out_plus out_plus clock VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xreset_out_minus out_minus clock VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xreset_drain_plus drain_plus clock VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xreset_drain_minus drain_minus clock VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* weak, so the pair and fingers run in weak inversion
xtail tail clock VSS VSS sg13_lv_nmos w=0.3u l=3u

* output inverters keep the latch state off the StrongARM outputs
* small, little crowbar current on the slow output fall
xwin_plus_n win_plus out_plus VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xwin_plus_p win_plus out_plus VDD VDD sg13_lv_pmos w=0.15u l=0.26u
xwin_minus_n win_minus out_minus VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xwin_minus_p win_minus out_minus VDD VDD sg13_lv_pmos w=0.15u l=0.26u

* SR latch, minimum size
xlatch_high_n1 dec_high win_plus VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlatch_high_n2 dec_high dec_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlatch_high_p1 latch_high_stack dec_low VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlatch_high_p2 dec_high win_plus latch_high_stack VDD sg13_lv_pmos w=0.6u l=0.13u
xlatch_low_n1 dec_low win_minus VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlatch_low_n2 dec_low dec_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlatch_low_p1 latch_low_stack dec_high VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlatch_low_p2 dec_low win_minus latch_low_stack VDD sg13_lv_pmos w=0.6u l=0.13u

* output buffer and its dummy
* drives a few gate loads in 1 ns
xdec_n DEC dec_low VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdec_p DEC dec_low VDD VDD sg13_lv_pmos w=1u l=0.13u
xdummy_n dummy dec_high VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdummy_p dummy dec_high VDD VDD sg13_lv_pmos w=1u l=0.13u

* trim code complements, minimum size
xclear5_n clear5 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclear5_p clear5 T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclear4_n clear4 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclear4_p clear4 T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclear3_n clear3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclear3_p clear3 T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclear2_n clear2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclear2_p clear2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclear1_n clear1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclear1_p clear1 T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclear0_n clear0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclear0_p clear0 T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* trim fingers
* Each finger is a unit copy of a pair finger on the same gate and tail, so its
* current follows the pair current through every phase and corner. Every finger
* keeps its source on the tail in every code, so the gate loading does not
* depend on the code. A set bit connects the fingers on drain_minus, a clear bit
* those on drain_plus, so the trip point rises with the code and one code step
* moves two finger currents.
xarray5 group_plus5 group_minus5 plus minus tail VSS trim_32
xarray4 group_plus4 group_minus4 plus minus tail VSS trim_16
xarray3 group_plus3 group_minus3 plus minus tail VSS trim_8
xarray2 group_plus2 group_minus2 plus minus tail VSS trim_4
xarray1 group_plus1 group_minus1 plus minus tail VSS trim_2
xarray0 group_plus0 group_minus0 plus minus tail VSS trim_1
xfixed group_dummy group_fixed plus minus tail VSS trim_1

* finger drain switches
* one 0.2 um finger per trim finger, so every array lags alike
xconnect5_minus drain_minus T5 group_minus5 VSS sg13_lv_nmos w=6.4u l=0.13u ng=32
xconnect5_plus drain_plus clear5 group_plus5 VSS sg13_lv_nmos w=6.4u l=0.13u ng=32
xconnect4_minus drain_minus T4 group_minus4 VSS sg13_lv_nmos w=3.2u l=0.13u ng=16
xconnect4_plus drain_plus clear4 group_plus4 VSS sg13_lv_nmos w=3.2u l=0.13u ng=16
xconnect3_minus drain_minus T3 group_minus3 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8
xconnect3_plus drain_plus clear3 group_plus3 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8
xconnect2_minus drain_minus T2 group_minus2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4
xconnect2_plus drain_plus clear2 group_plus2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4
xconnect1_minus drain_minus T1 group_minus1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2
xconnect1_plus drain_plus clear1 group_plus1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2
xconnect0_minus drain_minus T0 group_minus0 VSS sg13_lv_nmos w=0.2u l=0.13u
xconnect0_plus drain_plus clear0 group_plus0 VSS sg13_lv_nmos w=0.2u l=0.13u
* The fixed finger is off while CAL is high and on drain_minus after, so the
* search ends within half an LSB of zero offset.
xconnect_fixed drain_minus cal_low group_fixed VSS sg13_lv_nmos w=0.2u l=0.13u
xconnect_dummy drain_plus VSS group_dummy VSS sg13_lv_nmos w=0.2u l=0.13u

* trim finger pair, one finger on each side
.subckt trim_1 drain_plus drain_minus plus minus tail VSS
* pair length, 0.3 um2 for about 20 % unit matching
xfinger_plus drain_plus plus tail VSS sg13_lv_nmos w=0.6u l=0.5u
xfinger_minus drain_minus minus tail VSS sg13_lv_nmos w=0.6u l=0.5u
.ends trim_1

.subckt trim_2 drain_plus drain_minus plus minus tail VSS
xhalf1 drain_plus drain_minus plus minus tail VSS trim_1
xhalf2 drain_plus drain_minus plus minus tail VSS trim_1
.ends trim_2

.subckt trim_4 drain_plus drain_minus plus minus tail VSS
xhalf1 drain_plus drain_minus plus minus tail VSS trim_2
xhalf2 drain_plus drain_minus plus minus tail VSS trim_2
.ends trim_4

.subckt trim_8 drain_plus drain_minus plus minus tail VSS
xhalf1 drain_plus drain_minus plus minus tail VSS trim_4
xhalf2 drain_plus drain_minus plus minus tail VSS trim_4
.ends trim_8

.subckt trim_16 drain_plus drain_minus plus minus tail VSS
xhalf1 drain_plus drain_minus plus minus tail VSS trim_8
xhalf2 drain_plus drain_minus plus minus tail VSS trim_8
.ends trim_16

.subckt trim_32 drain_plus drain_minus plus minus tail VSS
xhalf1 drain_plus drain_minus plus minus tail VSS trim_16
xhalf2 drain_plus drain_minus plus minus tail VSS trim_16
.ends trim_32

.ends comparator
