* cap_known: benches/measure/cap.ctl on a node of 100 fF and 1 kohm to ground with 47 fF more through an
* ammeter, tested at 1 MHz: 147 fF in all, 47 fF in the ammetered branch, none in the resistor
* expect: all_ff = 147 +- 0.5%
* expect: branch_ff = 47 +- 0.5%
* expect: resistor_ff = 0 +- 0.1
ITEST n 0 DC 0 AC 1
C1 n 0 100f
R1 n 0 1k
VB n b 0
C2 b 0 47f
.control
ac lin 1 1meg 1meg
let cap_v = v(n)
let cap_all_ff = -1 + 0 * v(n)
let cap_branch_ff = i(vb)
let cap_resistor_ff = v(n) / 1k
set cap_jobs = ( $curplot all_ff $curplot branch_ff $curplot resistor_ff )
.endc
.include ../../benches/measure/cap.ctl
.end
