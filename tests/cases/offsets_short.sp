* offsets_short: only seven offsets; the measure must not print a figure
* expect: fail off_max_ua
* expect: fail off_d_ua
* expect: fail off_e_ua
* expect: fail off_spread_ua
VX x 0 0
R1 x 0 1k
.control
op
let off_i = vector(7) * 1e-8
.endc
.include ../../benches/measure/offsets.ctl
.end
