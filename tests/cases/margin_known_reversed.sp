* margin_known_reversed: as margin_known with the devices listed the other way round and the runs made in
* the other order: run b first (least 150 mV on m2), then run a (least 200 mV on m1); two level-1 NMOS,
* threshold 0.5 V, drain swept 0 to 1 V and judged from 0.7 V up.
* expect: margin_a_mv = 200 +- 0.5
* expect: margin_b_mv = 150 +- 0.5
VD d 0 1
VG1 g1 0 1
VG2 g2 0 1.05
M1 d g1 0 0 nm W=1u L=1u
M2 d g2 0 0 nm W=1u L=1u
.model nm nmos level=1 vto=0.5 kp=100u
.save v(d) @m1[vds] @m1[vdsat] @m2[vds] @m2[vdsat]
.control
set margin_devices = ( m2 m1 )
dc vd 0 1 0.05
let margin_judged = v(d) ge 0.699
set margin_runs = ( $curplot margin_b_mv )
alter vg2 dc = 0.9
dc vd 0 1 0.05
let margin_judged = v(d) ge 0.699
set margin_runs = ( $margin_runs $curplot margin_a_mv )
.endc
.include ../../benches/measure/margin.ctl
.end
