* maxerr_ramp_uneven: the second run of the pair has twice the points of the first, so the two cannot be
* compared point by point; the ramp's share must not be printed, and the max error still is (0.3 uA at -5 uA).
* expect: fail ramp_err_ua
* expect: max_err_ua = 0.3 +- 0.001
VX x 0 0
R1 x 0 1k
.control
set maxerr_runs = ( )
set maxerr_ramp = ( )
set maxerr_ramp_figure = ramp_err_ua
foreach step 0.5 0.25
  dc vx -20 20 $step
  let x = v(x)
  let maxerr_in0 = x * 1e-6
  let maxerr_in1 = x * 0 + 10e-6
  let maxerr_in2 = maxerr_in1
  let maxerr_in3 = maxerr_in1
  let maxerr_in4 = maxerr_in1
  let maxerr_in5 = maxerr_in1
  let maxerr_in6 = maxerr_in1
  let maxerr_in7 = maxerr_in1
  let maxerr_out = (x gt 10) * x * 1e-6 + (x le 10) * 10e-6 + 0.3e-6 * (abs(x + 5) lt 0.1)
  let maxerr_keep = abs(x - 10) ge 1
  set maxerr_ramp = ( $maxerr_ramp $curplot )
  if $step = 0.5
    set maxerr_runs = ( $maxerr_runs $curplot )
  end
end
.endc
.include ../../benches/measure/maxerr.ctl
.end
