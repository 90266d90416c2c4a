* gmcal_known: benches/gm_cal.ctl on a drive with a known Gm. The drive's voltage is (DC + cal) uA / gm across
* R1 = 10 kohm, so R1's current is the drive times (1 / 10k) / gm: Gm = 1 / 10 kohm = 100 uA/V. R2 carries a
* fixed 100 uA that the difference drops. After calibration gm = 100 uA/V, so the 10 uA DC drive puts
* 0.1 V on n.
* expect: gm_uav = 100 +- 0.01
* expect: drive_v = 0.1 +- 1e-5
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
set gmcal_m = r2
set gmcal_param = i
.endc
.include ../../benches/gm_cal.ctl
.control
op
let drive_v = v(n)
echo "drive_v = $&drive_v"
.endc
.end
