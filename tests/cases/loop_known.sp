* loop_known: benches/measure/loop.ctl on the closed loop H = T / (1 + T) of T = 1000 / ((1 + s/w1)(1 + s/w2)),
* poles at 100 kHz and 100 MHz: unity crossing at 78.615 MHz, phase margin 51.90 deg, 60 dB at 100 Hz
* expect: pm_deg = 51.90 +- 0.05
* expect: fc_mhz = 78.615 +- 0.2%
* expect: lg0_db = 60.0 +- 0.01
VIN in 0 DC 0 AC 1
R1 in 0 1k
.control
set loop_runs = ( )
ac dec 200 100 10g
let s = 2 * pi * frequency * j(1)
let t = 1000 / ((1 + s / (2 * pi * 1e5)) * (1 + s / (2 * pi * 1e8)))
let loop_h = t / (1 + t)
set loop_runs = ( $curplot )
.endc
.include ../../benches/measure/loop.ctl
.end
