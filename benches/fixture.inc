* kawa-boost system fixture

* The kit's PSP models make one failed Newton solve fatal, so every run
* keeps its steps short where the circuit switches: the grid puts 0.5 ns
* breakpoints over the comparator decision after each CLK rising edge and
* over the phase edges after each falling edge (doc/failures/numerics.rst).
* The tight charge tolerance stays, because the Schottky diodes on VDD stop
* runs without it. The shunt keeps floating inner nodes of kit cells defined.
.option method=gear reltol=1e-3 chgtol=1e-15 rshunt=1e12

* supply through 1 ohm, from supply_start up to vdd
vsup vdd_src 0 pwl(0 {supply_start} {ramp} {vdd})
rsup vdd_src vdd 1

* 4 MHz clock from a system gate on the same supply, 2 ns edges, 1 kohm
vclk_unit clk_unit 0 pulse(0 1 {clk_delay} 2n 2n {0.5/fclk-2n} {1/fclk})
bclk clk_src 0 v = v(vdd_src) * v(clk_unit)
rclk clk_src clk 1k

* reference through 10 kohm, up with the supply
bref vref_src 0 v = {vref} * v(vdd_src) / {vdd}
rref vref_src vref 10k

* power-good through 1 kohm
ven en_unit 0 pwl(0 0 {t_en} 0 {t_en + 2n} 1)
ben en_src 0 v = v(vdd_src) * v(en_unit)
ren en_src en 1k

.include benches/time_grid.inc

xdut vdd 0 clk vref en vplus cal_done kawa_boost

* load, full current only above 0.2 V so that it never pulls V+ below ground
vload_sense vplus load_node 0
bload load_node 0 i = v(load_level) * min(1, max(0, v(load_node) / 0.2))

* probes
.save v(vplus) v(vdd) i(vsup) v(cal_done) v(en) v(xdut.p1) v(xdut.vmid) v(xdut.dec)
.save v(load_level) i(vload_sense) v(xdut.p1)
.save v(xdut.ckc) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)

* corner figures for the measures
.csparam vdd_nominal={vdd}
.csparam period={1/fclk}
