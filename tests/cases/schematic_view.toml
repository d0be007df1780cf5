[[spec]]
name = "excess_gain"
figure = "loop.excess_gain"
min = 4
unit = "V/V"

[[spec]]
name = "excess_gain_mismatch"
figure = "loop.excess_gain"
min = 4
samples = 10
unit = "V/V"

[[spec]]
name = "supply_pushing"
figure = "loop.pushing_ppm_per_v"
max = 20
stretch = true
unit = "ppm/V"

[[spec]]
name = "spurious_gain"
figure = "loop.spurious_gain"
max = 0.8
unit = "V/V"

[[spec]]
name = "sensor_fp"
figure = "sensor.fp_error_ppm"
max = 1
unit = "ppm"

[[spec]]
name = "bias_startup"
figure = "bias.t_start_us"
max = 3
unit = "us"
