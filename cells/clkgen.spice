* Four-phase clock generator

* inverter, unit size
.subckt clkgen_inv A Y VDD VSS wn=0.5u wp=1u
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends

* two-input NAND
.subckt clkgen_nand2 A B Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
xna Y A mid VSS sg13_lv_nmos w=1u l=0.13u
xnb mid B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

* two-input NOR
.subckt clkgen_nor2 A B Y VDD VSS
xpa mid A VDD VDD sg13_lv_pmos w=2u l=0.13u
xpb Y B mid VDD sg13_lv_pmos w=2u l=0.13u
xna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

* transmission gate, on while G is high
.subckt clkgen_tgate A B G GB VDD VSS
xn A G B VSS sg13_lv_nmos w=0.5u l=0.13u
xp A GB B VDD sg13_lv_pmos w=1u l=0.13u
.ends

.subckt clkgen VDD VSS CLK EN PUMP CAL_DONE P1 P2 P3 P4 CKC CKL

* input buffer
* The pad edge arrives through the system's source impedance, so the first
* stage is small and the second one restores the edge.
xin1 CLK clkb VDD VSS clkgen_inv wn=0.5u wp=1u
xin2 clkb ck VDD VSS clkgen_inv wn=0.7u wp=1.4u  $ drives about 40 fF of latch and gate inputs
xin3 ck ckb VDD VSS clkgen_inv wn=0.5u wp=1u
cwire_ck ck VSS 5f  $ wiring estimate, clock spine across the block
cwire_ckb ckb VSS 5f  $ wiring estimate

* comparator clock, held low while EN is low
xckc1 ck EN ckcb VDD VSS clkgen_nand2
xckc2 ckcb CKC VDD VSS clkgen_inv wn=1.5u wp=3u  $ StrongARM clock and reset gates, about 30 fF
cwire_ckc CKC VSS 10f  $ wiring estimate, route to the comparator

* logic clock gate
* The logic clock runs only while EN is high and calibration is not done.
* Both conditions pass a latch that opens only while CLK is high, where the
* logic clock is low, so the gate never starts or cuts a pulse short. EN
* releases the logic's reset at once, which may land next to the first clock
* edge, so the logic takes it through its own two-stage synchronizer.
xhold_inv CAL_DONE done_b VDD VSS clkgen_inv
xhold EN done_b hold VDD VSS clkgen_nand2
xdl_in hold dl ck ckb VDD VSS clkgen_tgate
xdl_inv dl dlb VDD VSS clkgen_inv
xdl_fbi dlb dlfb VDD VSS clkgen_inv wn=0.3u wp=0.3u  $ feedback, gated by its own transmission gate
xdl_fb dlfb dl ckb ck VDD VSS clkgen_tgate
xdl_out dlb done_held VDD VSS clkgen_inv
xckl ck done_held ckl_nor VDD VSS clkgen_nor2

* logic clock buffer
xckl_b1 ckl_nor ckl_b VDD VSS clkgen_inv wn=0.7u wp=1.4u
xckl_b2 ckl_b CKL VDD VSS clkgen_inv wn=3u wp=6u  $ 17 flip-flop clock pins and the route, about 100 fF, in 0.1 ns
cwire_ckl_nor ckl_nor VSS 2f  $ wiring estimate
cwire_ckl_b ckl_b VSS 2f  $ wiring estimate
cwire_ckl CKL VSS 30f  $ wiring estimate, clock route across the logic

* toggle condition
xtg1 PUMP CAL_DONE toggle_b VDD VSS clkgen_nand2
xtg2 toggle_b toggle VDD VSS clkgen_inv

* next state, Q when holding and its inverse when toggling
xmux_hold q d toggle_b toggle VDD VSS clkgen_tgate
xmux_flip qb d toggle toggle_b VDD VSS clkgen_tgate

* master latch, open while CLK is high
* Its NAND holds the master output high while EN is low, so the flip-flop
* leaves reset with Q low.
xm_in d ma ck ckb VDD VSS clkgen_tgate
xm_nand ma EN mab VDD VSS clkgen_nand2
xm_fbi mab mafb VDD VSS clkgen_inv wn=0.3u wp=0.3u  $ feedback, gated by its own transmission gate
xm_fb mafb ma ckb ck VDD VSS clkgen_tgate

* slave latch, open while CLK is low
xs_in mab sl ckb ck VDD VSS clkgen_tgate
xs_inv sl q VDD VSS clkgen_inv
xs_fbi q slfb VDD VSS clkgen_inv wn=0.3u wp=0.3u  $ feedback, gated by its own transmission gate
xs_fb slfb sl ck ckb VDD VSS clkgen_tgate
xq_inv q qb VDD VSS clkgen_inv

* phase buffers
* Every phase passes two inverters from the slave so that each pair keeps
* its two edges within one gate delay.
xp1a q p1n VDD VSS clkgen_inv
xp1b p1n P1 VDD VSS clkgen_inv wn=1u wp=2u  $ level-shifter and driver inputs, about 20 fF
xp2a sl p2n VDD VSS clkgen_inv
xp2b p2n P2 VDD VSS clkgen_inv wn=1u wp=2u
xp3a q p3n VDD VSS clkgen_inv
xp3b p3n P3 VDD VSS clkgen_inv wn=1u wp=2u
xp4a sl p4n VDD VSS clkgen_inv
xp4b p4n P4 VDD VSS clkgen_inv wn=1u wp=2u
cwire_p1 P1 VSS 10f  $ wiring estimate, route to the drivers
cwire_p2 P2 VSS 10f  $ wiring estimate
cwire_p3 P3 VSS 10f  $ wiring estimate
cwire_p4 P4 VSS 10f  $ wiring estimate

* wiring estimates of the local nets, about 5 um each
cwire_clkb clkb VSS 1f
cwire_ckcb ckcb VSS 1f
cwire_done_b done_b VSS 1f
cwire_hold hold VSS 1f
cwire_dl dl VSS 1f
cwire_dlb dlb VSS 1f
cwire_dlfb dlfb VSS 1f
cwire_done_held done_held VSS 1f
cwire_toggle_b toggle_b VSS 1f
cwire_toggle toggle VSS 1f
cwire_d d VSS 1f
cwire_ma ma VSS 1f
cwire_mab mab VSS 1f
cwire_mafb mafb VSS 1f
cwire_sl sl VSS 1f
cwire_q q VSS 2f
cwire_slfb slfb VSS 1f
cwire_qb qb VSS 1f
cwire_p1n p1n VSS 1f
cwire_p2n p2n VSS 1f
cwire_p3n p3n VSS 1f
cwire_p4n p4n VSS 1f

.ends clkgen
