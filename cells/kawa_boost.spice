* kawa-boost top

.subckt kawa_boost VDD VSS CLK VREF EN VPLUS CAL_DONE

* clocks and phases
xclk VDD VSS CLK EN DEC CAL_DONE P1 P2 P3 P4 CKC CKL clkgen

* pump
xdrv VDD VSS VMID P1 P2 P3 P4 B1A B1B B2A B2B lsdrv
xcore VDD VSS VMID VPLUS B1A B1B B2A B2B doubler_core

* regulation loop
xdiv VPLUS VSS TAP divider
xcmp VDD VSS TAP VREF CKC CAL T5 T4 T3 T2 T1 T0 DEC comparator

* offset calibration, EN is its asynchronous reset
xsar VDD VSS CKL EN DEC T5 T4 T3 T2 T1 T0 CAL CAL_DONE calsar

.ends kawa_boost
