* peak_unreadable: benches/measure/peak.ctl prints nothing when one listed vector is missing, nor for a
* window that holds no point of the sweep
* expect: fail pk_missing
* expect: fail pk_empty
VX x 0 0
R1 x 0 1k
.control
dc vx 0 10 0.5
let peak_x = v(x)
let a = 4 * (v(x) eq 3)
set peak_vectors = ( a nosuch )
set peak_from = 1
set peak_to = 8
set peak_figure = pk_missing
.endc
.include ../../benches/measure/peak.ctl
.control
set peak_vectors = ( a )
set peak_from = 11
set peak_to = 12
set peak_figure = pk_empty
.endc
.include ../../benches/measure/peak.ctl
.end
