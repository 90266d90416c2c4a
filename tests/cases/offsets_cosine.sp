* offsets_cosine: a pure I/Q pattern, o_k = 0.05 + 0.2 cos(k 45 deg - 30 deg) uA, is all d: d 0.2 uA, e 0,
* largest 0.2432 uA (k = 1), spread 0.1932 uA
* expect: off_d_ua = 0.2 +- 0.0001
* expect: off_e_ua = 0 +- 0.0001
* expect: off_spread_ua = 0.19319 +- 0.0001
* expect: off_max_ua = 0.24319 +- 0.0001
VX x 0 0
R1 x 0 1k
.control
op
let off_i = (0.05 + 0.2 * cos(vector(8) * pi / 4 - pi / 6)) * 1e-6
.endc
.include ../../benches/measure/offsets.ctl
.end
