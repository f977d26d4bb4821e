* Calibration logic as RTL in co-simulation

.subckt calsar VDD VSS clk rst_n dec trim5 trim4 trim3 trim2 trim1 trim0 cal cal_done
* Thresholds at half the supply, and edges about as fast as the kit cells.
aadc [clk rst_n dec] [clk_d rst_d dec_d] calsar_in
.model calsar_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
asar [clk_d rst_d dec_d] [t5 t4 t3 t2 t1 t0 cal_d done_d] calsar_rtl
.model calsar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/calsar.vvp"]
adac [t5 t4 t3 t2 t1 t0 cal_d done_d] [trim5 trim4 trim3 trim2 trim1 trim0 cal cal_done] calsar_out
.model calsar_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.ends calsar
