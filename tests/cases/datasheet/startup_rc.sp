datasheet start-up stand-in
* V+ charges through 1 kohm into 1 nF, towards 3 V loaded by 100 kohm
* CAL_DONE starts high, falls at 1 us and rises at 5 us
vsup vdd 0 pwl(0 0 1u 1.2)
ven en 0 pwl(0 0 2u 0 2.01u 1.2)
vcal cal_done 0 pwl(0 1.2 1u 1.2 1.01u 0 5u 0 5.01u 1.2)
vpump source 0 pwl(0 0 2u 0 2.01u 3.0)
rout source vplus 1k
cout vplus 0 1n
vload_sense vplus load 0
rload load 0 150k
xdut vplus divider

.subckt divider top
r1 top vmid 100k
r2 vmid 0 200k
.ends divider

.control
set num_threads=1
tran 10n 20u
write startup.raw v(vdd) v(en) v(vplus) v(xdut.vmid) v(cal_done) i(vsup) i(vload_sense)
.endc
.end
