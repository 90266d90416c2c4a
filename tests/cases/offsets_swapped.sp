* offsets_swapped: offsets_known with axes and diagonals swapped and the sign of the largest turned: largest
* 0.35 uA (an axis), axes mean 0.005 - 0.0125 = -0.0075 uA, diagonals mean 0.0275 uA, difference 0.035 uA
* expect: off_max_ua = 0.35 +- 0.0001
* expect: off_family_ua = 0.035 +- 0.0001
VX x 0 0
R1 x 0 1k
.control
op
let off_i = vector(8)
let off_i[0] = 0.35e-6
let off_i[1] = 0.1e-6
let off_i[2] = 0.02e-6
let off_i[3] = 0.05e-6
let off_i[4] = -0.5e-6 + 0.3e-6
let off_i[5] = -0.04e-6
let off_i[6] = -0.2e-6
let off_i[7] = 0
.endc
.include ../../benches/measure/offsets.ctl
.end
