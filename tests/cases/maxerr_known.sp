* maxerr_known: benches/measure/maxerr.ctl on two sweeps of input 0 from -20 to 20 uA with the other seven at
* 10 uA. The output is the exact max except: run 1, +0.3 uA at input 0 = -5 uA and +0.5 uA at 10.5 uA (inside
* the excluded +-1 uA around the tie); run 2, -0.2 uA at 15 uA. Worst judged error 0.3 uA, from run 1.
* expect: max_err_ua = 0.3 +- 0.001
VX x 0 0
R1 x 0 1k
.control
set maxerr_runs = ( )
foreach bump 0.3 -0.2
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
  if $bump > 0
    let maxerr_out = exact + 0.3e-6 * (abs(x + 5) lt 0.1) + 0.5e-6 * (abs(x - 10.5) lt 0.1)
  else
    let maxerr_out = exact - 0.2e-6 * (abs(x - 15) lt 0.1)
  end
  let maxerr_keep = abs(x - 10) ge 1
  set maxerr_runs = ( $maxerr_runs $curplot )
end
.endc
.include ../../benches/measure/maxerr.ctl
.end
