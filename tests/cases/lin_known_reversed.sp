* lin_known_reversed: as lin_known with the signs and places of the errors swapped: 0.63 uA -1.5 dB,
* 2 uA -0.7 dB, 3.6 uA +0.5 dB, the rest exact; at 6.3 uA the half-shifted window moves by -0.2 dB
* expect: lin_err_db = 0.7 +- 0.005
* expect: lin30_err_db = 1.5 +- 0.005
* expect: lin_shift_db = 0.2 +- 0.005
.param ped=0.1 g=0.04
.param l1={ped + g * 0.63 * pwr(10, -1.5 / 20)} l2={ped + g * 1.1} l3={ped + g * 2 * pwr(10, -0.7 / 20)}
.param l4={ped + g * 3.6 * pwr(10, 0.5 / 20)} l5={ped + g * 6.3} l6={ped + g * 10} l7={ped + g * 20}
.param l5b={ped + 2 * g * 6.3 * pwr(10, -0.2 / 20) - g * 6.3}
VS s 0 PWL(0 {ped} 17.5u {ped} 17.501u {l1} 35u {l1} 35.001u {l2} 52.5u {l2} 52.501u {l3} 70u {l3}
+ 70.001u {l4} 87.5u {l4} 87.501u {l5} 100u {l5} 100.001u {l5b} 105u {l5b} 105.001u {l6} 122.5u {l6}
+ 122.501u {l7})
R1 s 0 1k
.control
tran 10n 140u 0 10n
let lin_sig = v(s)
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
.include ../../benches/measure/linearity.ctl
.end
