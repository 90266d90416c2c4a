* cap_two_plots: two AC runs, 100 fF then 220 fF on the node, each part read from its own plot in both
* orders of the jobs
* expect: small_ff = 100 +- 0.5%
* expect: large_ff = 220 +- 0.5%
ITEST n 0 DC 0 AC 1
C1 n 0 100f
R1 n 0 1k
.control
ac lin 1 1meg 1meg
let cap_v = v(n)
let cap_small_ff = -1 + 0 * v(n)
set first = $curplot
alter c1 220f
ac lin 1 1meg 1meg
let cap_v = v(n)
let cap_large_ff = -1 + 0 * v(n)
set cap_jobs = ( $curplot large_ff $first small_ff )
.endc
.include ../../benches/measure/cap.ctl
.end
