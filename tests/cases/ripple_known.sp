* ripple_known: benches/measure/ripple.ctl on a pedestal of 0.1 V, then 0.5 V with 0.02 V of 800 kHz ripple:
* 0.04 / 0.4 = 10%
* expect: ripple_pct = 10 +- 0.05
BS s 0 V = time < 10u ? 0.1 : 0.5 + 0.02 * sin(2 * pi * 800k * time)
R1 s 0 1k
.control
tran 1n 25u 0 1n
let ripple_sig = v(s)
set ripple_ped_from = 8.75u
set ripple_ped_to = 10u
set ripple_window_from = 21.25u
set ripple_window_to = 25u
.endc
.include ../../benches/measure/ripple.ctl
.end
