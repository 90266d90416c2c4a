* outmirror: kpm_outmirror transfer, pedestal and pole
* Block bench of kpm_outmirror at one corner. Node A (INA) is pulled by a cascoded NMOS copy, as the
* max core's Mc pulls it, fed from a bench current through an NMOS low-voltage-cascode diode; OUT carries
* C_L = 1 pF (the AGC filter's input). The block's supply runs through an ammeter of its own.
.include $ROOT/ip/kpm_outmirror.spice

VDD vdd 0 {vdd}
* the block's supply alone, for idd_ua and ipd_na
VIDD vdd vdut 0

* NB: bench-fed diode of the bias convention, 5 uA into nfet W=2 L=2
IBN vdd nb 5u
XBN nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NC for the bench sink's cascodes: 5 uA into a resistor over an NB-size diode, so the sink's bottom
* device sits at V_DS near 0.25 V
IBC vdd nc 5u
RBC nc ncd 50k
XBC ncd ncd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* i_out source: bench current (DC sweep, AC, and a 2 -> 20 uA step with 10 ns edges) into an NMOS
* low-voltage-cascode diode of 5 unit fingers (25 uA at the convention's density); i(vain) is the input
VAIN vdd nain 0
IIN nain nin dc 10u ac 1 pwl(0 0 2.2u 0 2.21u 2u 5u 2u 5.01u 20u 8u 20u)
XS1 nsb nin 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS2 nin nc nsb 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
* the sink that stands in for the core's Mc: same fingers, cascoded on NC, so node A's compliance is real
XS3 nsc nin 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
XS4 nsd nc nsc 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
* ammeter: i(vsink) is i_out, the current pulled out of node A
VSINK ina nsd 0

* PD: 0/VDD logic level through 1 kohm with 10 ns edges; high (power down) for the first 2 us of the transient
VPD pdsrc 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
RPD pdsrc pd 1k

XDUT vdut 0 ina nb pd out kpm_outmirror
* next stage: the AGC filter's input and its wire
CL out 0 1p

.control
set num_threads=1
* OUT current is R_L's body current, read by its schematic name (the block's ports carry the copy and IBO
* together); a drawn, extracted block would need --schematic or another read-out
save all @r.xdut.xrl.rbody[i]

* ---- operating point at i_in = 10 uA, for the datasheet (not figures) ----
op
echo "op: v(ina) $&v(ina) v(out) $&v(out) v(nb) $&v(nb) v(nc) $&v(nc) v(nsc) $&v(nsc) v(nsd) $&v(nsd)"
echo "op: v(x1) $&v(xdut.x1) v(x2) $&v(xdut.x2) v(vcp) $&v(xdut.vcp)"
echo "op: i_out $&i(vsink) idd $&i(vidd) i_RL $&@r.xdut.xrl.rbody[i] v(pdb) $&v(xdut.pdb) v(nb1) $&v(xdut.nb1) v(nb2) $&v(xdut.nb2)"

* ---- DC transfer: gain from 2 to 20 uA of i_out, node A at 25 uA, supply current at 20 uA; the pedestal
* is OUT's current at zero input ----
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
let points_x = i(vain)
let points_pedestal_ua = @r.xdut.xrl.rbody[i] * 1e6
set points_jobs = ( at pedestal_ua 0 - )
.endc
.include $ROOT/benches/measure/points.ctl
.control

* ---- AC at i_in = 10 uA: node A's transimpedance, whose pole is the mirror's (copy current = gm_C v(ina)) ----
ac dec 40 100k 10g
let bw_h = v(ina) / i(vsink)
set bw_figure = pole_mhz
.endc
.include $ROOT/benches/measure/bandwidth.ctl
.control

* ---- transient: power down until 2 us, i_out 0 -> 2 uA at 2.2 us, step 2 -> 20 uA at 5 us ----
tran 1n 8u
* supply current in power-down, nA
let peak_x = time
let ipd = i(vidd) * 1e9
set peak_vectors = ( ipd )
set peak_from = 1.5e-6
set peak_to = 1.95e-6
set peak_figure = ipd_na
set peak_plot = $curplot
* settle_ns: the last time OUT leaves a band of 2% of its final value after the step
let settle_sig = v(out)
set settle_edges = ( 5e-6 )
set settle_level = 3e-6
set settle_name = settle_ns
.endc
.include $ROOT/benches/measure/peak.ctl
.include $ROOT/benches/measure/settle.ctl
.end
