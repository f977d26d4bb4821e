* stress test cell with every net driven from the bench
.subckt known D G S P
xn D G S S sg13_hv_nmos w=1u l=0.45u
xp D G P P sg13_hv_pmos w=1u l=0.45u
.ends
