* tone: envelope ripple and supply power with a 20 uA, 100 kHz I/Q tone (ripple, power)
.include $ROOT/benches/chain.inc
VPD pd 0 0
VDCI dci 0 0
* zero amplitude for the pedestal, then the 20 uA tone from 10 us (10 ns edge)
VENV env 0 PWL(0 0 10u 0 10.01u 20)
.save v(out) i(vdd) i(iref)
.include $ROOT/benches/gm_cal.ctl
.control
tran 2n 25u 0 5n
* pedestal: mean of OUT at zero amplitude, one ripple period before the tone
meas tran ped avg v(out) from=8.75u to=10u
* three whole ripple periods (8 x 100 kHz) after 10 us of settling, on a ripple peak boundary
meas tran vmean avg v(out) from=21.25u to=25u
meas tran vmax max v(out) from=21.25u to=25u
meas tran vmin min v(out) from=21.25u to=25u
meas tran iavg avg i(vdd) from=15u to=25u
let sig = vmean - ped
if sig > 0
  let ripple = 100 * (vmax - vmin) / sig
  echo "ripple_pct = $&ripple"
end
let pwr = -iavg * {vdd} * 1e3
echo "power_mw = $&pwr"
.endc
.end
