* loop_one_open: two runs, the second with a loop gain of 0.1 that never crosses unity; the measure must not
* print pm_deg for either run
* expect: fail pm_deg
VIN in 0 DC 0 AC 1
R1 in 0 1k
.control
set loop_runs = ( )
foreach gain 1000 0.1
  ac dec 50 100 10g
  let s = 2 * pi * frequency * j(1)
  let t = $gain / ((1 + s / (2 * pi * 1e5)) * (1 + s / (2 * pi * 1e8)))
  let loop_h = t / (1 + t)
  set loop_runs = ( $loop_runs $curplot )
end
.endc
.include ../../benches/measure/loop.ctl
.end
