* slow-ramp sweep of one core input, for the static and negative benches
* The kit runs ngspice in HSPICE compatibility mode, where a dc sweep solves each point from a cold start,
* and on the extracted core every cold start needs gmin stepping. A transient goes on from the last
* solution instead. A bench includes this file before its own .control block and gets PWL vectors for
* `alter VSRC pwl = ...` (times at even places, uA at odd ones): ramp_sweep, -20 to 20 uA over ramp_time
* with a corner every 0.5 uA, and ramp_slow, the same at half the speed to show the ramp's own error;
* ramp_flat, a line at 0 uA with no corners, so both speeds take the same steps, and ramp_is_value[0, 3],
* from which the bench makes its held level. The steps to pass to tran are ramp_step and ramp_slow_step,
* the stop times ramp_time and ramp_slow_time.
.control
let ramp_time = 10m
let ramp_points = 81
let ramp_index = vector(2 * ramp_points)
let ramp_point = floor(ramp_index / 2)
let ramp_is_value = ramp_index - 2 * ramp_point
let ramp_times = (1 - ramp_is_value) * ramp_point * ramp_time / (ramp_points - 1)
let ramp_sweep = ramp_times + ramp_is_value * (0.5 * ramp_point - 20)
let ramp_slow = 2 * ramp_times + ramp_is_value * (0.5 * ramp_point - 20)
let ramp_flat = ramp_point[0, 3] * (1 - ramp_is_value[0, 3])
let ramp_step = ramp_time / (ramp_points - 1)
let ramp_slow_time = 2 * ramp_time
let ramp_slow_step = 2 * ramp_step
.endc
