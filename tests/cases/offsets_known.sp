* offsets_known: benches/measure/offsets.ctl on offsets 0.1, -0.3, 0.05, 0.02, -0.04, 0.2, 0, 0.1 uA: largest
* 0.3 uA (a diagonal), axes mean 0.0275 uA, diagonals mean 0.005 uA, difference 0.0225 uA
* expect: off_max_ua = 0.3 +- 0.0001
* expect: off_family_ua = 0.0225 +- 0.0001
VX x 0 0
R1 x 0 1k
.control
op
let off_i = vector(8)
let off_i[0] = 0.1e-6
let off_i[1] = -0.3e-6
let off_i[2] = 0.05e-6
let off_i[3] = 0.02e-6
let off_i[4] = -0.04e-6
let off_i[5] = 0.2e-6
let off_i[6] = 0
let off_i[7] = 0.1e-6
.endc
.include ../../benches/measure/offsets.ctl
.end
