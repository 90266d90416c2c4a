* stability: phase margin of the max loop (+2, 10, 20 uA) and of the minimum loop (-2, -10, -20 uA) (stability)
* A small AC current is injected into the winning input. Node A copies the winner's M1 (max loop) or the
* M4 limiters (minimum loop), so the closed-loop transfer is H = A/(1 + A) and the loop gain is H/(1 - H).
.include $ROOT/benches/drivers.inc
* node A held at its operating point, so the ammeter reads the Mc and Md currents without the out
* mirror's input pole, which is outside both loops
VHA ina 0 0.7
.param xw=10 xl=0
VC0 c0 0 {xw}
VC1 c1 0 {xl}
VC2 c2 0 {xl}
VC3 c3 0 {xl}
VC4 c4 0 {xl}
VC5 c5 0 {xl}
VC6 c6 0 {xl}
VC7 c7 0 {xl}
IZ 0 in0 DC 0 AC 1u
.control
set num_threads=1
* winner, losers: positive max with losers at zero, negative max with losers 5 uA further down
foreach wv 2 10 20 -2 -10 -20
  let xlv = ($wv lt 0) * ($wv - 5)
  alterparam xw = $wv
  alterparam xl = $&xlv
  reset
  ac dec 40 10k 5g
  let hh = i(vao) / 1u
  let lg = hh / (1 - hh)
  let lgm = mag(lg)
  let lgp = cph(lg) * 180 / pi
  * unity crossing: the loop gain falls through 1 once, so count the points above it
  let above = lgm gt 1
  let nabove = mean(above) * length(above)
  let n = nabove - 1
  let npts = length(lgm)
  if n >= 0 and n < npts - 1
    let lf = log10(frequency)
    let lm = log10(lgm)
    let u = lm[n] / (lm[n] - lm[n + 1])
    let pc = lgp[n] + u * (lgp[n + 1] - lgp[n])
    let fcx = 10 ^ (lf[n] + u * (lf[n + 1] - lf[n]))
    let pm = 180 + pc
    let fc_mhz = real(fcx) / 1e6
    echo "fc_mhz = $&fc_mhz"
    echo "pm_deg = $&pm"
  end
end
.endc
.end
