* gmcal_missing: benches/gm_cal.ctl asked to read a device that the circuit does not have: no Gm is printed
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
set gmcal_p = r1
set gmcal_m = r9
set gmcal_param = i
.endc
.include ../../benches/gm_cal.ctl
.end
