* supply current in power-down beyond IREF, the whole chain entering power-down from operation
.include $ROOT/benches/chain.inc

* PD rises at 1 us with a 10 ns edge and stays high
* The transient starts from the powered operating point, so every node is followed into power-down.
VPD pd 0 DC 0 PWL(0 0 1u 0 1.01u {vdd})

* 10 uA DC on I, no tone
VENV env 0 0
VDCI dci 0 10
.save vdd#branch

.control
set num_threads=1
tran 5n 20u 0 20n

* supply current less the 10 uA IREF that VDD feeds, over the last 5 us
let current_i = vdd#branch
set current_from = 15u
set current_to = 20u
set current_less = 10
set current_figure = pd_ua
.endc
.include $ROOT/benches/measure/current.ctl
.end
