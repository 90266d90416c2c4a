* loop_second_pole_low: as loop_known with the second pole at 20 MHz: crossing at 42.544 MHz, phase margin
* 25.31 deg (a margin that must read low, not be confused with the first case)
* expect: pm_deg = 25.31 +- 0.05
* expect: fc_mhz = 42.544 +- 0.2%
* expect: lg0_db = 60.0 +- 0.01
VIN in 0 DC 0 AC 1
R1 in 0 1k
.control
set loop_runs = ( )
ac dec 200 100 10g
let s = 2 * pi * frequency * j(1)
let t = 1000 / ((1 + s / (2 * pi * 1e5)) * (1 + s / (2 * pi * 2e7)))
let loop_h = t / (1 + t)
set loop_runs = ( $curplot )
.endc
.include ../../benches/measure/loop.ctl
.end
