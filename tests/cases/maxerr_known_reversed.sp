* maxerr_known_reversed: as maxerr_known with the runs in the other order, and the larger error on
* input 3 as the winner at 25 uA above the sweep: run 1, -0.2 uA at 15 uA; run 2, +0.45 uA where input 3 wins
* at its own point (input 0 = -5 uA, input 3 at 25 uA); 0.5 uA at 10.5 uA stays excluded. Worst 0.45 uA, from run 2.
* expect: max_err_ua = 0.45 +- 0.001
VX x 0 0
R1 x 0 1k
.control
set maxerr_runs = ( )
foreach bump -0.2 0.45
  dc vx -20 20 0.5
  let x = v(x)
  let maxerr_in0 = x * 1e-6
  let maxerr_in1 = x * 0 + 10e-6
  let maxerr_in2 = maxerr_in1
  let maxerr_in3 = maxerr_in1 - 30e-6 + 45e-6 * (abs(x + 5) lt 0.1) * ($bump gt 0)
  let maxerr_in4 = maxerr_in1 - 5e-6
  let maxerr_in5 = maxerr_in1
  let maxerr_in6 = maxerr_in1 - 12e-6
  let maxerr_in7 = maxerr_in1
  let exact = (x gt 10) * x * 1e-6 + (x le 10) * 10e-6 + 15e-6 * (abs(x + 5) lt 0.1) * ($bump gt 0)
  if $bump > 0
    let maxerr_out = exact + 0.45e-6 * (abs(x + 5) lt 0.1) + 0.5e-6 * (abs(x - 10.5) lt 0.1)
  else
    let maxerr_out = exact - 0.2e-6 * (abs(x - 15) lt 0.1)
  end
  let maxerr_keep = abs(x - 10) ge 1
  set maxerr_runs = ( $maxerr_runs $curplot )
end
.endc
.include ../../benches/measure/maxerr.ctl
.end
