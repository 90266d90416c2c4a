* startup: from power-down release to the output within 2% of final, 10 uA DC on I (startup)
.include $ROOT/benches/chain.inc
* the operating points of gm_cal take the DC value (powered up); the transient starts in power-down
* and PD falls at 1 us with a 10 ns edge
VPD pd 0 DC 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
VENV env 0 0
VDCI dci 0 10
.save v(out)

* wake-up switches: each must be back on its off rail once the chain has woken (PMOS gates high, NMOS low)
.save v(vdd) v(xdut.xbias.ncg) v(xdut.xbias.vbg) v(xdut.xbias.wk) v(xdut.xgmi.wk) v(xdut.xgmi.wk2) v(xdut.xgmi.nwg)
.save v(xdut.xgmi.pwg) v(xdut.xgmq.wk) v(xdut.xgmq.wk2) v(xdut.xgmq.nwg) v(xdut.xgmq.pwg)
.include $ROOT/benches/gm_cal.ctl
.control
tran 2n 8u 0 5n

* from the middle of the PD edge to the end of the record
let settle_sig = v(out)
set settle_edges = ( 1.005u )
set settle_level = 6.995u
set settle_name = wake_ns

* largest distance of a wake-up switch's gate from its off rail from 4 to 8 us; a failed meas keeps the marker
let wake_left = 0
let wake_vdd = vecmax(v(vdd))
foreach node xbias.ncg xbias.vbg xgmi.nwg xgmq.nwg
  let wake_v = -1
  meas tran wake_v min v(xdut.$node) from=4u to=8u
  let wake_d = wake_vdd - wake_v
  let wake_left = wake_left + (wake_d - wake_left) * (wake_d gt wake_left)
end
foreach node xbias.wk xgmi.wk xgmi.wk2 xgmi.pwg xgmq.wk xgmq.wk2 xgmq.pwg
  let wake_v = 99
  meas tran wake_v max v(xdut.$node) from=4u to=8u
  let wake_left = wake_left + (wake_v - wake_left) * (wake_v gt wake_left)
end
.endc
.include $ROOT/benches/measure/settle.ctl
.control
let wake_mv = wake_left * 1e3
if wake_left lt 5
  echo "wake_left_mv = $&wake_mv"
end
.endc
.end
