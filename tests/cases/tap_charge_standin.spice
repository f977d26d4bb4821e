* Stand-ins for the TAP charge bench with a known answer

* ideal divider, 600 kohm units, 0.1 pF at TAP so that it settles in 50 ns
.subckt divider VPLUS VSS TAP
r1 VPLUS n1 600k
r2 n1 n2 600k
r3 n2 n3 600k
r4 n3 TAP 600k
r5 TAP VSS 600k
cup TAP VPLUS 20f
clow TAP VSS 80f
.ends divider

* comparator that draws 1 nA from INP and pumps while INP is below INN
.subckt comparator VDD VSS INP INN CKC CAL T5 T4 T3 T2 T1 T0 DEC
bdraw INP VSS i=1n
bdec DEC VSS v=v(VDD)*(v(INP) < v(INN) ? 1 : 0)
.ends comparator
