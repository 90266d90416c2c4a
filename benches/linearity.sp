* envelope linearity over 2..20 uA and 0.63..20 uA, gain normalised at 10 uA
.include $ROOT/benches/chain.inc

* tone steps, no DC on I
* The phase restarts every 1.75 tone periods, 17.5 us at 100 kHz. The windows hold whole ripple periods
* for a tone of 100 kHz or a quarter of it, so the bench can run at 25 kHz (--at ftone=25k) to split the
* small-amplitude error into its static and dynamic parts.
.param tseg={1.75/ftone}
VPD pd 0 0
VDCI dci 0 0
* amplitudes 0, 0.63, 1.1, 2, 3.6, 6.3, 10, 20 uA, 17.5 us each, 10 ns edges
VENV env 0 PWL(0 0 17.5u 0 17.51u 0.63 35u 0.63 35.01u 1.1 52.5u 1.1 52.51u 2 70u 2 70.01u 3.6
+ 87.5u 3.6 87.51u 6.3 105u 6.3 105.01u 10 122.5u 10 122.51u 20)
.save v(out)

* drive scaled to this corner's Gm
.include $ROOT/benches/gm_cal.ctl

.control
tran 2n 140u 0 5n

* step amplitudes and window starts
* Each step settles for 2.5 us before its windows.
let lin_sig = v(out)
let lin_amp = vector(8)
let lin_amp[1] = 0.63
let lin_amp[2] = 1.1
let lin_amp[3] = 2
let lin_amp[4] = 3.6
let lin_amp[5] = 6.3
let lin_amp[6] = 10
let lin_amp[7] = 20
let lin_start = vector(8) * 17.5e-6 + 2.5e-6
.endc
.include $ROOT/benches/measure/linearity.ctl
.end
