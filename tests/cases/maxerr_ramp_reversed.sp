* maxerr_ramp_reversed: as maxerr_ramp_known in min mode, with the largest change low in the sweep and of the
* other sign: the other seven at -20 uA, an error of 1 nA everywhere and -4 nA at input 0 = -18 uA in the
* first run, and half of that in the second; 0.2 uA at -19.5 uA stays excluded. The ramp's share is twice
* the 2 nA change at -18 uA.
* expect: neg_ramp_err_ua = 0.004 +- 1e-6
* expect: neg_err_ua = 0.004 +- 1e-6
VX x 0 0
R1 x 0 1k
.control
set maxerr_figure = neg_err_ua
set maxerr_runs = ( )
set maxerr_ramp = ( )
set maxerr_ramp_figure = neg_ramp_err_ua
foreach speed 1 0.5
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
  let lag = 1e-9 - 5e-9 * (abs(x + 18) lt 0.1) + 0.2e-6 * (abs(x + 19.5) lt 0.1)
  let maxerr_out = x * 1e-6 + $speed * lag
  let maxerr_keep = abs(x + 20) ge 1
  set maxerr_ramp = ( $maxerr_ramp $curplot )
  if $speed = 1
    set maxerr_runs = ( $maxerr_runs $curplot )
  end
end
.endc
.include ../../benches/measure/maxerr.ctl
.end
