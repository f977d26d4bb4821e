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
