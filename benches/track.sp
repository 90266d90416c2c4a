* envelope tracking of a 100 kHz I/Q tone stepped 0, 5, 20 uA
.include $ROOT/benches/chain.inc

* tone steps, no DC on I
.param tseg=12.5u
VPD pd 0 0
VDCI dci 0 0
* 12.5 us a step, 10 ns edges
* The tone phase restarts with each step (tseg), which gives every window the same phase.
VENV env 0 PWL(0 0 12.5u 0 12.51u 5 25u 5 25.01u 20)
.save v(out)

* drive scaled to this corner's Gm
.include $ROOT/benches/gm_cal.ctl

.control
tran 2n 37.5u 0 5n

* one tone period a step, after 2.5 us of settling
let track_sig = v(out)
set track_window0_from = 2.5u
set track_window0_to = 12.5u
set track_window5_from = 15u
set track_window5_to = 25u
set track_window20_from = 27.5u
set track_window20_to = 37.5u
.endc
.include $ROOT/benches/measure/track.ctl
.end
