* points_unreadable: benches/measure/points.ctl must print nothing for a point past the sweep's end, a comp
* curve with no negative side, a slope over one point, or an unknown kind of job; the one good job beside
* them still prints.
* expect: fail past_end
* expect: fail one_sided
* expect: fail flat_span
* expect: fail odd_kind
* expect: good = 1 +- 0.001
VX x 0 0
R1 x 0 1k
.control
dc vx -20 20 0.5
let points_x = v(x)
let points_past_end = v(x)
let points_one_sided = abs(v(x))
let points_flat_span = v(x)
let points_odd_kind = v(x)
let points_good = v(x)
set points_jobs = ( at past_end 20.5 - comp one_sided 12.5 0.5 slope flat_span 3 3 )
set points_jobs = ( $points_jobs mean odd_kind 1 2 at good 1 - )
.endc
.include ../../benches/measure/points.ctl
.end
