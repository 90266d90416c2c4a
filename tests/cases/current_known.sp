* current_known: a supply delivering 10.4 uA, 60 uA for the first 5 us, with a 10 uA reference: 0.4 uA
* beyond the reference from 10 to 20 us
* expect: pd_ua = 0.4 +- 0.001
VS s 0 DC 1.8
IL s 0 PWL(0 60u 5u 60u 5.01u 10.4u)
.control
tran 10n 20u
let current_i = i(vs)
set current_from = 10u
set current_to = 20u
set current_less = 10
set current_figure = pd_ua
.endc
.include ../../benches/measure/current.ctl
.end
