* startup: from power-down release to the output within 2% of final, 10 uA DC on I (startup)
.include $ROOT/benches/chain.inc
* the operating points of gm_cal take the DC value (powered up); the transient starts in power-down
* and PD falls at 1 us with a 10 ns edge
VPD pd 0 DC 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
VENV env 0 0
VDCI dci 0 10
.save v(out)
.include $ROOT/benches/gm_cal.ctl
.control
tran 2n 8u 0 5n

* from the middle of the PD edge to the end of the record
let settle_sig = v(out)
set settle_edges = ( 1.005u )
set settle_level = 6.995u
set settle_name = wake_ns
.endc
.include $ROOT/benches/measure/settle.ctl
.end
