* maxerr_ramp_known: benches/measure/maxerr.ctl on input 0 swept from -20 to 20 uA with the other seven at
* 10 uA, once and again at half the speed. The output is the exact max plus a ramp error that halves at half
* the speed: 2 nA everywhere and 3 nA at input 0 = 15 uA in the first run, and 0.1 uA at 10.5 uA (inside the
* excluded +-1 uA around the tie). The ramp's share is twice the 1.5 nA change at 15 uA, and only the first
* run is judged for the max error.
* expect: ramp_err_ua = 0.003 +- 1e-6
* expect: max_err_ua = 0.003 +- 1e-6
VX x 0 0
R1 x 0 1k
.control
set maxerr_runs = ( )
set maxerr_ramp = ( )
set maxerr_ramp_figure = ramp_err_ua
foreach speed 1 0.5
  dc vx -20 20 0.5
  let x = v(x)
  let maxerr_in0 = x * 1e-6
  let maxerr_in1 = x * 0 + 10e-6
  let maxerr_in2 = maxerr_in1
  let maxerr_in3 = maxerr_in1 - 30e-6
  let maxerr_in4 = maxerr_in1 - 5e-6
  let maxerr_in5 = maxerr_in1
  let maxerr_in6 = maxerr_in1 - 12e-6
  let maxerr_in7 = maxerr_in1
  let exact = (x gt 10) * x * 1e-6 + (x le 10) * 10e-6
  let lag = 2e-9 + 1e-9 * (abs(x - 15) lt 0.1) + 0.1e-6 * (abs(x - 10.5) lt 0.1)
  let maxerr_out = exact + $speed * lag
  let maxerr_keep = abs(x - 10) ge 1
  set maxerr_ramp = ( $maxerr_ramp $curplot )
  if $speed = 1
    set maxerr_runs = ( $maxerr_runs $curplot )
  end
end
.endc
.include ../../benches/measure/maxerr.ctl
.end
