* current_short_record: the window runs to 30 us of a 20 us record, so nothing is printed
* expect: fail pd_ua
VS s 0 DC 1.8
IL s 0 10.4u
.control
tran 10n 20u
let current_i = i(vs)
set current_from = 10u
set current_to = 30u
set current_less = 10
set current_figure = pd_ua
.endc
.include ../../benches/measure/current.ctl
.end
