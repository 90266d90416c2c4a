* maxerr_missing_output: the second run lacks its output current; the measure must not print a figure
* expect: fail max_err_ua
VX x 0 0
R1 x 0 1k
.control
set maxerr_runs = ( )
foreach run 1 2
  dc vx -20 20 0.5
  let x = v(x)
  let maxerr_in0 = x * 1e-6
  let maxerr_in1 = x * 0 + 10e-6
  let maxerr_in2 = maxerr_in1
  let maxerr_in3 = maxerr_in1
  let maxerr_in4 = maxerr_in1
  let maxerr_in5 = maxerr_in1
  let maxerr_in6 = maxerr_in1
  let maxerr_in7 = maxerr_in1
  if $run = 1
    let maxerr_out = (x gt 10) * x * 1e-6 + (x le 10) * 10e-6
  end
  let maxerr_keep = abs(x - 10) ge 1
  set maxerr_runs = ( $maxerr_runs $curplot )
end
.endc
.include ../../benches/measure/maxerr.ctl
.end
