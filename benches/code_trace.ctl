* trim code trace
* meas/code_trace.py reads this file after the run and checks the search.
.control
write code_trace.raw v(vdd) v(en) v(cal_done) v(xdut.ckc) v(xdut.dec) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
.endc
