* clip_known: benches/measure/clip.ctl on out = 0.1 + 0.04 x (1 - 0.004 x): gains 0.0384 at 10 and 0.036 at 25,
* 20 log10(0.036 / 0.0384) = -0.5606 dB
* expect: comp_db = -0.5606 +- 0.0005
VX x 0 0
BO o 0 V = 0.1 + 0.04 * v(x) * (1 - 0.004 * v(x))
RO o 0 1k
.control
dc vx 0 25 5
let clip_sig = v(o)
.endc
.include ../../benches/measure/clip.ctl
.end
