* cycle average of V+
.control
* Average over one clock period ending at each sample, on a 1 ns grid.
linearize v(vplus) v(load_level)
let grid = time[1] - time[0]
let samples = floor(period / grid + 0.5)
let charge = integ(v(vplus))
let points = length(charge)
let vplus_avg = (charge[samples, points - 1] - charge[0, points - 1 - samples]) / period
let avg_time = time[samples, points - 1]
let avg_load = v(load_level)[samples, points - 1]
.endc
