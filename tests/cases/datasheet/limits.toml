# Corners and rows of the datasheet cases

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_1v08_0c"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "ff_1v32_70c"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "function"
figure = "startup.vplus_final"
min = 2.88
max = 3.12

[[spec]]
name = "vplus_mean"
figure = "regulation.vplus_mean"
min = 2.88
max = 3.12
at = { iload = [0.0, 25e-6, 50e-6] }

[[spec]]
name = "ripple_pp"
figure = "regulation.ripple_pp"
max = 0.1
at = { iload = [0.0, 25e-6, 50e-6] }

[[spec]]
name = "efficiency"
figure = "regulation.efficiency_pct"
min = 45
at = { iload = 50e-6 }
corners = ["tt"]

[[spec]]
name = "efficiency_stretch"
figure = "regulation.efficiency_pct"
min = 55
at = { iload = 50e-6 }
corners = ["tt"]
stretch = true

[[spec]]
name = "offset_cal"
figure = "offset.cal_ok"
min = 0.975
statistic = "mean"
samples = 3
corners = ["ss_1v08_0c"]
