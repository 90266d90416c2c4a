* track_no_rise: an output that falls with the amplitude has no tracking figure; the measure must not print one
* expect: fail track_db
VS s 0 PWL(0 0.8 12.5u 0.8 12.51u 0.3 25u 0.3 25.01u 0.1)
R1 s 0 1k
.control
tran 10n 37.5u 0 10n
let track_sig = v(s)
set track_window0_from = 2.5u
set track_window0_to = 12.5u
set track_window5_from = 15u
set track_window5_to = 25u
set track_window20_from = 27.5u
set track_window20_to = 37.5u
.endc
.include ../../benches/measure/track.ctl
.end
