* margin_known: benches/measure/margin.ctl on two level-1 NMOS (threshold 0.5 V) sharing a drain swept 0 to
* 1 V, judged from 0.7 V up. Run a: gates 1.0 and 0.9 V, least margin 0.7 - 0.5 = 200 mV on m1. Run b: gates
* 1.0 and 1.05 V, least 0.7 - 0.55 = 150 mV on m2.
* expect: margin_a_mv = 200 +- 0.5
* expect: margin_b_mv = 150 +- 0.5
VD d 0 1
VG1 g1 0 1
VG2 g2 0 0.9
M1 d g1 0 0 nm W=1u L=1u
M2 d g2 0 0 nm W=1u L=1u
.model nm nmos level=1 vto=0.5 kp=100u
.save v(d) @m1[vds] @m1[vdsat] @m2[vds] @m2[vdsat]
.control
set margin_devices = ( m1 m2 )
dc vd 0 1 0.05
let margin_judged = v(d) ge 0.699
set margin_runs = ( $curplot margin_a_mv )
alter vg2 dc = 1.05
dc vd 0 1 0.05
let margin_judged = v(d) ge 0.699
set margin_runs = ( $margin_runs $curplot margin_b_mv )
.endc
.include ../../benches/measure/margin.ctl
.end
