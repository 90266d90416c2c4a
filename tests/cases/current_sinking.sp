* current_sinking: the load returns 5 uA into the supply after 5 us, so the supply delivers -5 uA, and
* with a 10 uA reference the figure is -15 uA (a sign slip would print +15 or +5)
* expect: pd_ua = -15 +- 0.001
VS s 0 DC 1.8
IL s 0 PWL(0 60u 5u 60u 5.01u -5u)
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
