* track: the chain tracks a 100 kHz I/Q tone stepped 0, 5, 20 uA (function_typical, function)
.include $ROOT/benches/chain.inc
.param tseg=12.5u
VPD pd 0 0
VDCI dci 0 0
* 12.5 us a step, 10 ns edges; the tone phase restarts with each step
VENV env 0 PWL(0 0 12.5u 0 12.51u 5 25u 5 25.01u 20)
.save v(out)
.include $ROOT/benches/gm_cal.ctl
.control
tran 2n 37.5u 0 5n
* one whole tone period from the same tone phase in each step, after 2.5 us of settling
meas tran m0 avg v(out) from=2.5u to=12.5u
meas tran m5 avg v(out) from=15u to=25u
meas tran m20 avg v(out) from=27.5u to=37.5u
let d5 = m5 - m0
let d20 = m20 - m0
if d5 > 0 and d20 > 0
  let track = 20 * log10(d20 / d5)
  echo "track_db = $&track"
end
.endc
.end
