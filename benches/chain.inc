* chain.inc: the whole chain with its I/Q drive, shared by the chain benches (tone, track, linearity,
* settling, startup). Each bench adds its own VENV (tone amplitude), VDCI (DC on I) and VPD sources.
* Amplitudes are core-input currents in uA, carried as volts (1 V = 1 uA); the drive divides by gm,
* which starts at the typical-corner constant and is replaced by this corner's value (gm_cal below).
.include $ROOT/ip/kokphasemax.spice
.param cm=1.4 gm=84.45u ftone=100k tseg=1

VDD vdd 0 {vdd}
IREF vdd nb 10u
XDUT vdd 0 vip vin vqp vqn nb pd out kokphasemax
CL out 0 1p

* calibration offset on I, used only by the DC operating points of gm_cal
VCAL cal 0 0

* differential drive; the tone phase restarts at each segment of length tseg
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
