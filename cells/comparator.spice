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
* Wide, because the decision kicks both gates down by 0.3 to 0.43 V and
* both must settle alike before CKC rises, through either path, at slow
* where both devices are near threshold at 0.6 V.
xplus_inp_n plus track_inp INP VSS sg13_lv_nmos w=2u l=0.13u
xplus_inp_p plus track_inp_low INP VDD sg13_lv_pmos w=2u l=0.13u
xplus_inn_n plus track_ref INN VSS sg13_lv_nmos w=2u l=0.13u
xplus_inn_p plus track_ref_low INN VDD sg13_lv_pmos w=2u l=0.13u
xminus_inn_n minus track_minus INN VSS sg13_lv_nmos w=2u l=0.13u
xminus_inn_p minus track_minus_low INN VDD sg13_lv_pmos w=2u l=0.13u
* always off, matches the idle switch of the positive side
xminus_inp_n minus VSS INP VSS sg13_lv_nmos w=2u l=0.13u
xminus_inp_p minus VDD INP VDD sg13_lv_pmos w=2u l=0.13u

* reference decoupling, bottom plate on VSS
* 2 pF, the sampling charge settles through 10 kohm in reset
* Four 18 um units, because the kit's MIM is at most 30 um on a side.
xdecouple0 INN VSS cap_cmim w=18u l=18u
xdecouple1 INN VSS cap_cmim w=18u l=18u
xdecouple2 INN VSS cap_cmim w=18u l=18u
xdecouple3 INN VSS cap_cmim w=18u l=18u

* StrongARM
* 24 fingers on each side, 2.5 trim units wide each, for an LSB of about
* 0.6 mV and a range of +-19 mV at slow
xpair_plus drain_plus plus tail VSS sg13_lv_nmos w=3u l=1.3u m=24
xpair_minus drain_minus minus tail VSS sg13_lv_nmos w=3u l=1.3u m=24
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
* decides in about 10 ns at slow against the load of the trim units
xtail tail clock VSS VSS sg13_lv_nmos w=1u l=1u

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
xclear2_n clear2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclear2_p clear2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclear1_n clear1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclear1_p clear1 T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclear0_n clear0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclear0_p clear0 T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* segment decoder, minimum size
* Segment s of the three MSBs is set when T5 T4 T3 reads s or more. Each
* gate gives the clear line of its segment, an inverter the set line.
xseg1_n1 segment_clear1 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xseg1_n2 segment_clear1 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xseg1_n3 segment_clear1 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xseg1_p1 seg1_stack1 T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xseg1_p2 seg1_stack2 T4 seg1_stack1 VDD sg13_lv_pmos w=0.6u l=0.13u
xseg1_p3 segment_clear1 T3 seg1_stack2 VDD sg13_lv_pmos w=0.6u l=0.13u
xseg2_n1 segment_clear2 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xseg2_n2 segment_clear2 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xseg2_p1 seg2_stack T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xseg2_p2 segment_clear2 T4 seg2_stack VDD sg13_lv_pmos w=0.6u l=0.13u
xseg3_n1 segment_clear3 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xseg3_n2 segment_clear3 T4 seg3_stack VSS sg13_lv_nmos w=0.3u l=0.13u
xseg3_n3 seg3_stack T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xseg3_p1 seg3_mid T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xseg3_p2 segment_clear3 T4 seg3_mid VDD sg13_lv_pmos w=0.6u l=0.13u
xseg3_p3 segment_clear3 T3 seg3_mid VDD sg13_lv_pmos w=0.6u l=0.13u
xseg5_n1 seg5_stack T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xseg5_n2 segment_clear5 T4 seg5_stack VSS sg13_lv_nmos w=0.3u l=0.13u
xseg5_n3 segment_clear5 T3 seg5_stack VSS sg13_lv_nmos w=0.3u l=0.13u
xseg5_p1 segment_clear5 T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xseg5_p2 seg5_mid T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xseg5_p3 segment_clear5 T3 seg5_mid VDD sg13_lv_pmos w=0.6u l=0.13u
xseg6_n1 seg6_stack T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xseg6_n2 segment_clear6 T4 seg6_stack VSS sg13_lv_nmos w=0.3u l=0.13u
xseg6_p1 segment_clear6 T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xseg6_p2 segment_clear6 T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xseg7_n1 seg7_stack1 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xseg7_n2 seg7_stack2 T4 seg7_stack1 VSS sg13_lv_nmos w=0.3u l=0.13u
xseg7_n3 segment_clear7 T3 seg7_stack2 VSS sg13_lv_nmos w=0.3u l=0.13u
xseg7_p1 segment_clear7 T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xseg7_p2 segment_clear7 T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xseg7_p3 segment_clear7 T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xset1_n segment_set1 segment_clear1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xset1_p segment_set1 segment_clear1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xset2_n segment_set2 segment_clear2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xset2_p segment_set2 segment_clear2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xset3_n segment_set3 segment_clear3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xset3_p segment_set3 segment_clear3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xset5_n segment_set5 segment_clear5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xset5_p segment_set5 segment_clear5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xset6_n segment_set6 segment_clear6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xset6_p segment_set6 segment_clear6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xset7_n segment_set7 segment_clear7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xset7_p segment_set7 segment_clear7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* trim units
* Each unit is a finger on each side, on the pair's gates and tail, with its
* own drain switch. The three MSBs are seven thermometer segments of eight
* units, whose finger drains are joined on each side, so a segment is one
* device of eight and no code step swaps more than 30 fingers. The three LSBs are
* binary groups of 4, 2 and 1 units. A set segment or bit puts its minus
* fingers on drain_minus, a clear one its plus fingers on drain_plus, so the
* trip point rises with the code and one code step moves two unit currents.
xsegment1 drain_plus drain_minus plus minus tail segment_clear1 segment_set1 VSS trim_segment
xsegment2 drain_plus drain_minus plus minus tail segment_clear2 segment_set2 VSS trim_segment
xsegment3 drain_plus drain_minus plus minus tail segment_clear3 segment_set3 VSS trim_segment
xsegment4 drain_plus drain_minus plus minus tail clear5 T5 VSS trim_segment
xsegment5 drain_plus drain_minus plus minus tail segment_clear5 segment_set5 VSS trim_segment
xsegment6 drain_plus drain_minus plus minus tail segment_clear6 segment_set6 VSS trim_segment
xsegment7 drain_plus drain_minus plus minus tail segment_clear7 segment_set7 VSS trim_segment
xbit2_0 drain_plus drain_minus plus minus tail clear2 T2 VSS trim_unit
xbit2_1 drain_plus drain_minus plus minus tail clear2 T2 VSS trim_unit
xbit2_2 drain_plus drain_minus plus minus tail clear2 T2 VSS trim_unit
xbit2_3 drain_plus drain_minus plus minus tail clear2 T2 VSS trim_unit
xbit1_0 drain_plus drain_minus plus minus tail clear1 T1 VSS trim_unit
xbit1_1 drain_plus drain_minus plus minus tail clear1 T1 VSS trim_unit
xbit0_0 drain_plus drain_minus plus minus tail clear0 T0 VSS trim_unit
* The fixed unit is off while CAL is high and on drain_minus after, so the
* search ends within half an LSB of zero offset. Its plus finger never
* connects.
xfixed drain_plus drain_minus plus minus tail VSS cal_low VSS trim_unit

* trim unit, one finger on each side behind its own drain switch
.subckt trim_unit drain_plus drain_minus plus minus tail on_plus on_minus VSS
* 1.56 um2 for about 10 % unit current matching in weak inversion, which a
* 30-finger code step needs, and long so that a unit carries little current
* against the pair
xfinger_plus finger_plus plus tail VSS sg13_lv_nmos w=1.2u l=1.3u
xfinger_minus finger_minus minus tail VSS sg13_lv_nmos w=1.2u l=1.3u
* minimum width, so the drain nodes carry little switch capacitance
xswitch_plus drain_plus on_plus finger_plus VSS sg13_lv_nmos w=0.15u l=0.13u
xswitch_minus drain_minus on_minus finger_minus VSS sg13_lv_nmos w=0.15u l=0.13u
.ends trim_unit

* thermometer segment, eight trim units whose finger drains are joined
.subckt trim_segment drain_plus drain_minus plus minus tail on_plus on_minus VSS
xfinger_plus finger_plus plus tail VSS sg13_lv_nmos w=1.2u l=1.3u m=8
xfinger_minus finger_minus minus tail VSS sg13_lv_nmos w=1.2u l=1.3u m=8
xswitch_plus drain_plus on_plus finger_plus VSS sg13_lv_nmos w=0.15u l=0.13u m=8
xswitch_minus drain_minus on_minus finger_minus VSS sg13_lv_nmos w=0.15u l=0.13u m=8
.ends trim_segment

.ends comparator
