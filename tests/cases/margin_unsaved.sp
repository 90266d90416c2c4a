* margin_unsaved: m2's operating point was not saved; the measure must not print a figure
* expect: fail margin_a_mv
VD d 0 1
VG1 g1 0 1
VG2 g2 0 0.9
M1 d g1 0 0 nm W=1u L=1u
M2 d g2 0 0 nm W=1u L=1u
.model nm nmos level=1 vto=0.5 kp=100u
.save v(d) @m1[vds] @m1[vdsat]
.control
set margin_devices = ( m1 m2 )
dc vd 0 1 0.05
let margin_judged = v(d) ge 0.699
set margin_runs = ( $curplot margin_a_mv )
.endc
.include ../../benches/measure/margin.ctl
.end
