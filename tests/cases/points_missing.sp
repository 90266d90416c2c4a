* points_missing: benches/measure/points.ctl asked for a curve that the plot does not hold prints nothing
* expect: fail missing
VX x 0 0
R1 x 0 1k
.control
dc vx -20 20 0.5
let points_x = v(x)
set points_jobs = ( at missing 1 - )
.endc
.include ../../benches/measure/points.ctl
.end
