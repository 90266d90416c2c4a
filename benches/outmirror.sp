* kpm_outmirror transfer, pedestal, pole, settling and power-down current
.include $ROOT/ip/kpm_outmirror.spice

* supply and the block's own ammeter
VDD vdd 0 {vdd}
VIDD vdd vdut 0

* NB diode, 5 uA
IBN vdd nb 5u
XBN nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NC for the sink cascodes
* The 50 kohm over the NB-size diode puts the sink's bottom device at a V_DS near 0.25 V.
IBC vdd nc 5u
RBC nc ncd 50k
XBC ncd ncd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input current into a cascoded diode of 5 unit fingers
VAIN vdd nain 0
IIN nain nin dc 10u ac 1 pwl(0 0 2.2u 0 2.21u 2u 5u 2u 5.01u 20u 8u 20u)
XS1 nsb nin 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS2 nin nc nsb 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32

* cascoded sink in place of the core's Mc
XS3 nsc nin 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS4 nsd nc nsc 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
* i_out ammeter
VSINK ina nsd 0

* PD through 1 kohm, high until 2 us
VPD pdsrc 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
RPD pdsrc pd 1k

* block and the AGC filter's input
XDUT vdut 0 ina nb pd out kpm_outmirror
CL out 0 1p

.control
set num_threads=1
* OUT's current is read as R_L's body current by its schematic name, because the block's ports carry the
* copy and IBO together. An extracted block needs --schematic or another read-out.
save all @r.xdut.xrl.rbody[i]

* operating point at 10 uA
op
echo "op: v(ina) $&v(ina) v(out) $&v(out) v(nb) $&v(nb) v(nc) $&v(nc) v(nsc) $&v(nsc) v(nsd) $&v(nsd)"
echo "op: v(x1) $&v(xdut.x1) v(x2) $&v(xdut.x2) v(vcp) $&v(xdut.vcp)"
echo "op: i_out $&i(vsink) idd $&i(vidd) i_RL $&@r.xdut.xrl.rbody[i] v(pdb) $&v(xdut.pdb) v(nb1) $&v(xdut.nb1) v(nb2) $&v(xdut.nb2)"

* DC transfer
dc iin 0 26u 0.25u
let points_x = i(vsink)
let points_gain = @r.xdut.xrl.rbody[i]
let points_v_a_min = v(ina)
let points_idd_ua = i(vidd) * 1e6
set points_plot = $curplot
set points_jobs = ( slope gain 2e-6 20e-6 at v_a_min 25e-6 - at idd_ua 20e-6 - )
.endc
.include $ROOT/benches/measure/points.ctl
.control

* pedestal, OUT at zero input
let points_x = i(vain)
let points_pedestal_ua = @r.xdut.xrl.rbody[i] * 1e6
set points_jobs = ( at pedestal_ua 0 - )
.endc
.include $ROOT/benches/measure/points.ctl
.control

* mirror pole at 10 uA
* Node A's transimpedance carries the mirror's pole, since the copy current is gm_C v(ina).
ac dec 40 100k 10g
let bw_h = v(ina) / i(vsink)
set bw_figure = pole_mhz
.endc
.include $ROOT/benches/measure/bandwidth.ctl
.control

* power-down, then 0 -> 2 uA at 2.2 us and 2 -> 20 uA at 5 us
tran 1n 8u

* supply current in power-down
let peak_x = time
let ipd = i(vidd) * 1e9
set peak_vectors = ( ipd )
set peak_from = 1.5e-6
set peak_to = 1.95e-6
set peak_figure = ipd_na
set peak_plot = $curplot

* settling after the step at 5 us
let settle_sig = v(out)
set settle_edges = ( 5e-6 )
set settle_level = 3e-6
set settle_name = settle_ns
.endc
.include $ROOT/benches/measure/peak.ctl
.include $ROOT/benches/measure/settle.ctl
.end
