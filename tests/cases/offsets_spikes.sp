* offsets_spikes: two spikes, 0.3 uA at k = 1 and 0.1 uA at k = 6, the rest zero: c 0.05, d 0.05999, e 0.09056,
* spread 0.25, largest 0.3 uA, whichever spike is the larger
* expect: off_d_ua = 0.05999 +- 0.0001
* expect: off_e_ua = 0.09056 +- 0.0001
* expect: off_spread_ua = 0.25 +- 0.0001
* expect: off_max_ua = 0.3 +- 0.0001
VX x 0 0
R1 x 0 1k
.control
op
let off_i = vector(8) * 0
let off_i[1] = 0.3e-6
let off_i[6] = 0.1e-6
.endc
.include ../../benches/measure/offsets.ctl
.end
