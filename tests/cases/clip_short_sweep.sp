* clip_short_sweep: the sweep stops at 20 uA, short of 1.25 FS; the measure must not print a figure
* expect: fail comp_db
VX x 0 0
BO o 0 V = 0.1 + 0.04 * v(x)
RO o 0 1k
.control
dc vx 0 20 5
let clip_sig = v(o)
.endc
.include ../../benches/measure/clip.ctl
.end
