* cap_missing: a part named in $cap_jobs whose current vector the bench never made prints nothing
* expect: fail ghost_ff
ITEST n 0 DC 0 AC 1
C1 n 0 100f
R1 n 0 1k
.control
ac lin 1 1meg 1meg
let cap_v = v(n)
set cap_jobs = ( $curplot ghost_ff )
.endc
.include ../../benches/measure/cap.ctl
.end
