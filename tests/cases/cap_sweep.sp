* cap_sweep: a run over three frequencies is not a single-frequency reading, so nothing is printed
* expect: fail all_ff
ITEST n 0 DC 0 AC 1
C1 n 0 100f
R1 n 0 1k
.control
ac lin 3 1meg 3meg
let cap_v = v(n)
let cap_all_ff = -1 + 0 * v(n)
set cap_jobs = ( $curplot all_ff )
.endc
.include ../../benches/measure/cap.ctl
.end
