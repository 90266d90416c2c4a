* tone: envelope ripple and supply power with a 20 uA, 100 kHz I/Q tone (ripple, power)
.include $ROOT/benches/chain.inc
VPD pd 0 0
VDCI dci 0 0
* zero amplitude for the pedestal, then the 20 uA tone from 10 us (10 ns edge)
VENV env 0 PWL(0 0 10u 0 10.01u 20)
.save v(out) v(vdd) vdd#branch
.include $ROOT/benches/gm_cal.ctl
.control
tran 2n 25u 0 5n

* pedestal: zero amplitude, one ripple period before the tone; then three whole ripple periods
* (8 x 100 kHz) after 10 us of settling, on a ripple peak boundary
let ripple_sig = v(out)
set ripple_ped_from = 8.75u
set ripple_ped_to = 10u
set ripple_window_from = 21.25u
set ripple_window_to = 25u

* supply power with the tone on, reference current included (IREF hangs on vdd)
let power_v = v(vdd)
let power_i = vdd#branch
set power_from = 15u
set power_to = 25u

* OUT over the record, for the datasheet's plot (doc/figures.py)
set wr_singlescale
set wr_vecnames
wrdata tone_out.txt v(out)
.endc
.include $ROOT/benches/measure/ripple.ctl
.include $ROOT/benches/measure/power.ctl
.end
