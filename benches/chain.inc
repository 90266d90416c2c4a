* whole chain with its I/Q drive
.include $ROOT/ip/kokphasemax.spice
.param cm=1.4 gm=84.45u ftone=100k tseg=1

* supply, reference and the IP with its load
VDD vdd 0 {vdd}
IREF vdd nb 10u
XDUT vdd 0 vip vin vqp vqn nb pd out kokphasemax
CL out 0 1p

* calibration offset on I, for gm_cal only
VCAL cal 0 0

* I/Q drive, phase restarting every tseg
* Each bench adds VENV (tone amplitude), VDCI (DC on I) and VPD. Amplitudes are core-input currents in
* uA carried as volts (1 V = 1 uA), and the drive divides them by gm. The typical-corner gm above is
* replaced by this corner's value when a bench includes gm_cal.ctl.
BVI vi 0 V = ((v(env) * cos(2 * pi * ftone * (time - tseg * floor(time / tseg)))) + v(dci) + v(cal)) * 1e-6 / gm
BVQ vq 0 V = (v(env) * sin(2 * pi * ftone * (time - tseg * floor(time / tseg)))) * 1e-6 / gm

* 1 kohm source impedance on every pin
BIP sip 0 V = cm + 0.5 * v(vi)
BIN sin 0 V = cm - 0.5 * v(vi)
BQP sqp 0 V = cm + 0.5 * v(vq)
BQN sqn 0 V = cm - 0.5 * v(vq)
RIP sip vip 1k
RIN sin vin 1k
RQP sqp vqp 1k
RQN sqn vqn 1k
