* maxerr_named: the figure under a bench's own name, min mode: input 0 from -20 to 20 uA, the other seven
* at -20 uA and below. The output is the exact max except -0.25 uA at input 0 = -12 uA and +0.6 uA at
* -19.5 uA (inside the excluded +-1 uA around the tie). Worst judged error 0.25 uA.
* expect: neg_err_ua = 0.25 +- 0.001
* expect: fail max_err_ua
VX x 0 0
R1 x 0 1k
.control
set maxerr_figure = neg_err_ua
set maxerr_runs = ( )
dc vx -20 20 0.5
let x = v(x)
let maxerr_in0 = x * 1e-6
let maxerr_in1 = x * 0 - 20e-6
let maxerr_in2 = maxerr_in1
let maxerr_in3 = maxerr_in1 - 5e-6
let maxerr_in4 = maxerr_in1
let maxerr_in5 = maxerr_in1
let maxerr_in6 = maxerr_in1
let maxerr_in7 = maxerr_in1
let maxerr_out = x * 1e-6 - 0.25e-6 * (abs(x + 12) lt 0.1) + 0.6e-6 * (abs(x + 19.5) lt 0.1)
let maxerr_keep = abs(x + 20) ge 1
set maxerr_runs = ( $maxerr_runs $curplot )
.endc
.include ../../benches/measure/maxerr.ctl
.end
