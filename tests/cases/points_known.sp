* points_known: benches/measure/points.ctl on a sweep of x from -20 to 20 in steps of 0.5.
* at: 2x + 1 at x = 3.25 (between samples) is 7.5, and at the sweep's last point 20 it is 41.
* slope: x^2 from 2 to 4 has mean slope 6; from 4 to 2 the same.
* comp, two curves that compress on one side each (both orders): c_pos = x for x < 0 and 10 tanh(x/10) for
* x >= 0, so the slope from -0.5 to 0.5 is (0.5 + 10 tanh(0.05)) / 1 = 0.999584 and at +12.5/s it reads
* 10 tanh(1.25052) = 8.4843: 20 log10(12.5 / 8.4843) = 3.366 dB (the straight side gives 0.004 dB);
* c_neg is its mirror image, the same 3.366 dB from the negative side. An op after the sweep leaves another
* plot current, so the measure must find its curves in $points_plot.
* expect: v_mid = 7.5 +- 0.001
* expect: v_end = 41 +- 0.001
* expect: s_up = 6 +- 0.001
* expect: s_down = 6 +- 0.001
* expect: c_pos = 3.366 +- 0.005
* expect: c_neg = 3.366 +- 0.005
VX x 0 0
R1 x 0 1k
.control
dc vx -20 20 0.5
let points_x = v(x)
let points_v_mid = 2 * v(x) + 1
let points_v_end = points_v_mid
let points_s_up = v(x) * v(x)
let points_s_down = points_s_up
let points_c_pos = (v(x) lt 0) * v(x) + (v(x) ge 0) * 10 * tanh(v(x) / 10)
let points_c_neg = (v(x) gt 0) * v(x) + (v(x) le 0) * 10 * tanh(v(x) / 10)
set points_jobs = ( at v_mid 3.25 - at v_end 20 - slope s_up 2 4 slope s_down 4 2 )
set points_jobs = ( $points_jobs comp c_pos 12.5 0.5 comp c_neg 12.5 0.5 )
set points_plot = $curplot
op
.endc
.include ../../benches/measure/points.ctl
.end
