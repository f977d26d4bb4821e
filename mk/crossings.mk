# block benches at the crossings of the ranges

.PHONY: crossings

# Two runs at a time, one ngspice thread each, in build/signoff/crossings.
crossings: build/layout/comparator.gds
	signoff run flow/crossings.toml -j 2
