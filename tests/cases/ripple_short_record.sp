* ripple_short_record: the ripple window runs past the end of the record; the measure must not print a figure
* expect: fail ripple_pct
BS s 0 V = time < 10u ? 0.1 : 0.5 + 0.02 * sin(2 * pi * 800k * time)
R1 s 0 1k
.control
tran 1n 22u 0 1n
let ripple_sig = v(s)
set ripple_ped_from = 8.75u
set ripple_ped_to = 10u
set ripple_window_from = 21.25u
set ripple_window_to = 25u
.endc
.include ../../benches/measure/ripple.ctl
.end
