* output settling to 2% of final after DC steps on I, 2 -> 20 -> 2 uA, Q at zero
.include $ROOT/benches/chain.inc

* DC steps on I, no tone
VPD pd 0 0
VENV env 0 0
* 3 us a level, 10 ns edges
VDCI dci 0 PWL(0 2 3u 2 3.01u 20 6u 20 6.01u 2)
.save v(out)

* drive scaled to this corner's Gm
.include $ROOT/benches/gm_cal.ctl

.control
tran 2n 9u 0 5n

* settling after each edge
let settle_sig = v(out)
set settle_edges = ( 3u 6u )
set settle_level = 3u
set settle_name = settle_ns
.endc
.include $ROOT/benches/measure/settle.ctl
.end
