* Comparator wire estimates
* The whole-circuit and block benches add these to the comparator until its
* drawn layout replaces the schematic there. The Makefile inserts them into
* build/comparator_estimated.spice, because LVS of the drawn cell takes the
* plain schematic.
cwire_inp INP VSS 5f
cwire_inn INN VSS 5f
cwire_ckc CKC VSS 5f
cwire_cal CAL VSS 3f
cwire_dec DEC VSS 3f
cwire_t5 T5 VSS 3f
cwire_t4 T4 VSS 3f
cwire_t3 T3 VSS 3f
cwire_t2 T2 VSS 3f
cwire_t1 T1 VSS 3f
cwire_t0 T0 VSS 3f
cwire_clock clock VSS 5f
cwire_plus plus VSS 5f
cwire_minus minus VSS 5f
cwire_drain_plus drain_plus VSS 5f
cwire_drain_minus drain_minus VSS 5f
cwire_tail tail VSS 5f
* gate and output nets inside the cell, about 5 um of route each
cwire_ckc_low ckc_low VSS 1f
cwire_ckc_mid ckc_mid VSS 1f
cwire_ckc_late ckc_late VSS 1f
cwire_cal_low cal_low VSS 2f
cwire_track_inp track_inp VSS 1f
cwire_track_inp_low track_inp_low VSS 1f
cwire_track_ref track_ref VSS 1f
cwire_track_ref_low track_ref_low VSS 1f
cwire_track_minus track_minus VSS 1f
cwire_track_minus_low track_minus_low VSS 1f
cwire_out_plus out_plus VSS 1f
cwire_out_minus out_minus VSS 1f
cwire_win_plus win_plus VSS 1f
cwire_win_minus win_minus VSS 1f
cwire_dec_high dec_high VSS 1f
cwire_dec_low dec_low VSS 1f
* trim code complements, routed to the switch rows
cwire_clear5 clear5 VSS 2f
cwire_clear2 clear2 VSS 2f
cwire_clear1 clear1 VSS 2f
cwire_clear0 clear0 VSS 2f
