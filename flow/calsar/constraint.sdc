# Calibration logic constraints

current_design calsar

# CKL, the logic clock, 4 MHz
set clk_period 250.0
create_clock -name ckl -period $clk_period [get_ports clk]

# The comparator is strobed on the CLK rising edge, half a period after each
# CKL edge, and decides within 40 ns at slow, so dec settles by 165 ns and
# holds until the next strobe.
set_input_delay -clock ckl -max 170.0 [get_ports dec]
set_input_delay -clock ckl -min 125.0 [get_ports dec]

# The trim DAC and the input switches must settle before that strobe, so the
# outputs are budgeted like a capture at 125 ns. cal_done also enables the
# pump toggle on CLK falling, which leads CKL, so no hold margin is claimed.
set_output_delay -clock ckl -max 125.0 [get_ports {trim[*] cal cal_done}]
set_output_delay -clock ckl -min 0.0 [get_ports {trim[*] cal cal_done}]
set_load 0.01 [all_outputs]

# EN is asynchronous and released through the two-stage synchronizer
set_false_path -from [get_ports rst_n]
