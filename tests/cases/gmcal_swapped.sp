* gmcal_swapped: benches/gm_cal.ctl with its two devices given in the wrong order, so the swing it reads is
* negative: it must neither print nor set a Gm
* expect: fail gm_uav
.param gm=84.45u
VDCI dci 0 10
VCAL cal 0 0
B1 n 0 V = (v(dci) + v(cal)) * 1e-6 / gm
R1 n 0 10k
R2 one 0 10k
V1 one 0 1
.save v(n)
.control
set gmcal_p = r2
set gmcal_m = r1
set gmcal_param = i
.endc
.include ../../benches/gm_cal.ctl
.end
