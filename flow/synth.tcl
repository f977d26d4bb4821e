# Calibration logic synthesis
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [lindex $argv 0]

# Read and map
read_liberty -lib $liberty
read_slang rtl/calsar.sv
synth -top calsar -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Report and write
stat -liberty $liberty
check -assert
write_json $out/calsar.json
write_verilog -noattr $out/calsar_gates.v
