* envelope ripple and supply power with a 20 uA, 100 kHz I/Q tone
.include $ROOT/benches/chain.inc

* tone, no DC on I
VPD pd 0 0
VDCI dci 0 0
* pedestal first, then 20 uA from 10 us with a 10 ns edge
VENV env 0 PWL(0 0 10u 0 10.01u 20)
.save v(out) v(vdd) vdd#branch

* drive scaled to this corner's Gm
.include $ROOT/benches/gm_cal.ctl

.control
tran 2n 25u 0 5n

* ripple at 8 x 100 kHz
let ripple_sig = v(out)

* pedestal over one ripple period before the tone
set ripple_ped_from = 8.75u
set ripple_ped_to = 10u

* one tone period, eight ripple periods, after 5 us of settling
* Each input wins one ripple period of the eight, so a path's gain or offset error is seen once.
set ripple_window_from = 15u
set ripple_window_to = 25u

* supply power with IREF, tone on
let power_v = v(vdd)
let power_i = vdd#branch
set power_from = 15u
set power_to = 25u

* OUT for doc/figures.py
set wr_singlescale
set wr_vecnames
wrdata tone_out.txt v(out)
.endc
.include $ROOT/benches/measure/ripple.ctl
.include $ROOT/benches/measure/power.ctl
.end
