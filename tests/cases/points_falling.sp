* points_falling: benches/measure/points.ctl on a sweep that runs downward (x from 20 to -20), which is not
* a rising points_x: nothing is printed
* expect: fail v_mid
VX x 0 0
R1 x 0 1k
.control
dc vx 20 -20 -0.5
let points_x = v(x)
let points_v_mid = 2 * v(x) + 1
set points_jobs = ( at v_mid 3.25 - )
.endc
.include ../../benches/measure/points.ctl
.end
