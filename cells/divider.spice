* Output divider

.subckt divider VPLUS VSS TAP

* resistor string, five 600 kohm rhigh units
* Each unit is 2 um wide so that its sheet mismatch keeps the ratio error
* near 0.1% (one sigma). The bodies sit on the substrate.
xr1 VPLUS n1 VSS rhigh w=2u l=864u
xr2 n1 n2 VSS rhigh w=2u l=864u
xr3 n2 n3 VSS rhigh w=2u l=864u
xr4 n3 TAP VSS rhigh w=2u l=864u
xr5 TAP VSS VSS rhigh w=2u l=864u

* compensation, in the inverse ratio of the resistors
* Both capacitors are about ten times the body capacitance of the string, so
* TAP follows a kick on V+ within the same half-cycle.
xcup TAP VPLUS cap_cmim w=36.5u l=36.5u  $ 2.0 pF across the upper four units
xclow TAP VSS cap_cmim w=73u l=73u  $ 8.0 pF across the lower unit
cplate_up VPLUS VSS 20f  $ bottom-plate estimate, 1% of the upper capacitor, on V+
cwire_tap TAP VSS 10f  $ wiring estimate, route to the comparator

.ends divider
