* linearity: envelope linearity over 2..20 uA and 0.63..20 uA, pedestal subtracted, gain normalised at 10 uA
* (linearity, linearity_mismatch, linearity_30db)
.include $ROOT/benches/chain.inc
.param tseg=12.5u
VPD pd 0 0
VDCI dci 0 0
* amplitudes 0, 0.63, 1.1, 2, 3.6, 6.3, 10, 20 uA, 12.5 us each, 10 ns edges
VENV env 0 PWL(0 0 12.5u 0 12.51u 0.63 25u 0.63 25.01u 1.1 37.5u 1.1 37.51u 2 50u 2 50.01u 3.6
+ 62.5u 3.6 62.51u 6.3 75u 6.3 75.01u 10 87.5u 10 87.51u 20)
.save v(out)
.include $ROOT/benches/gm_cal.ctl
.control
tran 2n 100u 0 5n
* one whole tone period from the same tone phase in each step, after 2.5 us of settling
let amp = vector(8)
let amp[1] = 0.63
let amp[2] = 1.1
let amp[3] = 2
let amp[4] = 3.6
let amp[5] = 6.3
let amp[6] = 10
let amp[7] = 20
let mv = vector(8)
let k = 0
while k < 8
  let t1 = 12.5e-6 * k + 2.5e-6
  let t2 = 12.5e-6 * (k + 1)
  meas tran mk avg v(out) from=$&t1 to=$&t2
  let mv[k] = mk
  let k = k + 1
end
* gain of each step, pedestal m0 subtracted, normalised at 10 uA
let g10 = (mv[6] - mv[0]) / amp[6]
let ok = 1
let e20 = 0
let e30 = 0
let k = 1
while k < 8
  let dk = mv[k] - mv[0]
  if dk > 0 and g10 > 0
    let ek = abs(20 * log10(dk / amp[k] / g10))
    if ek > e30
      let e30 = ek
    end
    if amp[k] > 1.9 and ek > e20
      let e20 = ek
    end
  else
    let ok = 0
  end
  let k = k + 1
end
if ok = 1
  echo "lin_err_db = $&e20"
  echo "lin30_err_db = $&e30"
end
.endc
.end
