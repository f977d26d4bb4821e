* two-stage test cell for the stress measures
.subckt leaf A B HI LO
xn A B LO LO sg13_hv_nmos w=1u l=0.45u
xp A B HI HI sg13_hv_pmos w=1u l=0.45u
xw WELL HI LO isolbox l=3u w=3u
xd HI A LO schottky_nbl1
.ends
.subckt middle IN OUT RAIL GND
x1 IN OUT RAIL GND leaf
xc OUT GND cap_cmim w=10u l=10u
.ends
.subckt top VDD VSS SIG
xm SIG inner VDD VSS middle
xr inner VSS VSS rhigh w=1u l=10u
xo VDD VSS other
.ends
.subckt other P N
xq P P N N sg13_lv_nmos
+ w=1u l=0.13u
.ends
