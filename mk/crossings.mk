# block benches at the crossings of the ranges

.PHONY: crossings

# Two runs at a time, one ngspice thread each, in build/signoff/crossings.
crossings: build/comparator_estimated.spice
	signoff run flow/crossings.toml -j 2
