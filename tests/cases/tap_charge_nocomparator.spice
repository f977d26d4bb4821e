* Stand-ins for the TAP charge bench without a comparator

.subckt divider VPLUS VSS TAP
r1 VPLUS n1 600k
r2 n1 n2 600k
r3 n2 n3 600k
r4 n3 TAP 600k
r5 TAP VSS 600k
cup TAP VPLUS 20f
clow TAP VSS 80f
.ends divider
