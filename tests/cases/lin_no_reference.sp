* lin_no_reference: a record without its 10 uA step cannot be normalised; the measure must not print a figure
* expect: fail lin_err_db
.param ped=0.1 g=0.04
VS s 0 PWL(0 {ped} 17.5u {ped} 17.501u {ped + g * 2} 35u {ped + g * 2} 35.001u {ped + g * 20})
R1 s 0 1k
.control
tran 10n 52.5u 0 10n
let lin_sig = v(s)
let lin_amp = vector(3)
let lin_amp[1] = 2
let lin_amp[2] = 20
let lin_start = vector(3) * 17.5e-6 + 2.5e-6
.endc
.include ../../benches/measure/linearity.ctl
.end
