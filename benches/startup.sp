* wake-up time from power-down release to OUT within 2% of final, 10 uA DC on I
.include $ROOT/benches/chain.inc

* PD release at 1 us, 10 ns edge
* PD is low at DC, so the operating points of gm_cal see the chain powered up. The transient starts
* in power-down.
VPD pd 0 DC 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)

* 10 uA DC on I, no tone
VENV env 0 0
VDCI dci 0 10
.save v(out)

* wake-up switch gates
.save v(vdd) v(xdut.xbias.ncg) v(xdut.xbias.vbg) v(xdut.xbias.wk) v(xdut.xgmi.wk) v(xdut.xgmi.wk2) v(xdut.xgmi.nwg)
.save v(xdut.xgmi.pwg) v(xdut.xgmq.wk) v(xdut.xgmq.wk2) v(xdut.xgmq.nwg) v(xdut.xgmq.pwg)

* drive scaled to this corner's Gm
.include $ROOT/benches/gm_cal.ctl

.control
tran 2n 8u 0 5n

* settling from the middle of the PD edge
let settle_sig = v(out)
set settle_edges = ( 1.005u )
set settle_level = 6.995u
set settle_name = wake_ns

* wake-up gates off their rails, mV
* Every wake-up switch must be back on its off rail (PMOS gate at VDD, NMOS gate at VSS) once the
* chain has woken. Each gate's distance from that rail is judged from 4 to 8 us.
let peak_x = time
let wake_ncg = (v(vdd) - v(xdut.xbias.ncg)) * 1e3
let wake_vbg = (v(vdd) - v(xdut.xbias.vbg)) * 1e3
let wake_inwg = (v(vdd) - v(xdut.xgmi.nwg)) * 1e3
let wake_qnwg = (v(vdd) - v(xdut.xgmq.nwg)) * 1e3
let wake_wk = v(xdut.xbias.wk) * 1e3
let wake_iwk = v(xdut.xgmi.wk) * 1e3
let wake_iwk2 = v(xdut.xgmi.wk2) * 1e3
let wake_ipwg = v(xdut.xgmi.pwg) * 1e3
let wake_qwk = v(xdut.xgmq.wk) * 1e3
let wake_qwk2 = v(xdut.xgmq.wk2) * 1e3
let wake_qpwg = v(xdut.xgmq.pwg) * 1e3
set peak_vectors = ( wake_ncg wake_vbg wake_inwg wake_qnwg wake_wk wake_iwk wake_iwk2 wake_ipwg wake_qwk wake_qwk2 wake_qpwg )
set peak_from = 4e-6
set peak_to = 8e-6
set peak_figure = wake_left_mv
set peak_plot = $curplot
.endc
.include $ROOT/benches/measure/settle.ctl
.include $ROOT/benches/measure/peak.ctl
.end
