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
* low-voltage-cascode diode of 5 unit fingers (25 uA at the convention's density)
IIN vdd nin dc 10u ac 1 pwl(0 0 2.2u 0 2.21u 2u 5u 2u 5.01u 20u 8u 20u)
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

* ---- DC transfer: gain, pedestal, node A at 25 uA, supply current at 20 uA ----
dc iin 0 26u 0.25u
let iout = i(vsink)
let icp = @r.xdut.xrl.rbody[i]
let x2 = -1
let x20 = -1
let x10 = -1
let va = -1
let id20 = -1
meas dc x2 find icp when iout=2u
meas dc x20 find icp when iout=20u
meas dc x10 find icp when iout=10u
meas dc va find v(ina) when iout=25u
meas dc id20 find i(vidd) when iout=20u
let i0 = iout[0]
echo "note: i_out at zero input $&i0 x2 $&x2 x10 $&x10 x20 $&x20"
let ped = icp[0]
let lg2 = 20*log10(((x2-ped)/2)/((x10-ped)/10))
let lg20 = 20*log10(((x20-ped)/20)/((x10-ped)/10))
echo "note: pedestal-subtracted gain error against 10 uA: at 2 uA $&lg2 dB, at 20 uA $&lg20 dB"
if x2 > 0
  if x20 > 0
    let gain = (x20 - x2)/18u
    echo "gain = $&gain"
  end
end
let ped_ua = ped*1e6
echo "pedestal_ua = $&ped_ua"
if va > 0
  echo "v_a_min = $&va"
end
if id20 > 0
  let idd_ua = id20*1e6
  echo "idd_ua = $&idd_ua"
end

* ---- AC at i_in = 10 uA: node A's transimpedance, whose pole is the mirror's (copy current = gm_C v(ina)) ----
ac dec 40 100k 10g
let hm = mag(v(ina)/i(vsink))
let h0 = hm[0]
let h3 = h0/sqrt(2)
let fp = -1
meas ac fp when hm=h3 fall=1
if fp > 0
  let pole_mhz = fp/1e6
  echo "pole_mhz = $&pole_mhz"
end

* settle_ns: last time OUT leaves a band of 2% of its final value (the settling row's definition)
* ---- transient: power down, release at 2 us, i_out step 2 -> 20 uA at 5 us ----
tran 1n 8u
let ipd = -1
meas tran ipd avg i(vidd) from=1.5u to=1.95u
if ipd > -1
  let ipd_na = ipd*1e9
  echo "ipd_na = $&ipd_na"
end
let vw1 = -1
let vw2 = -1
let vw3 = -1
meas tran vw1 find v(out) at=2.3u
meas tran vw2 find v(out) at=2.5u
meas tran vw3 find v(out) at=4.9u
echo "note: wake-up (PD falls at 2 us, i_out 0 -> 2 uA at 2.2 us): OUT at 2.3 us $&vw1, 2.5 us $&vw2, 4.9 us $&vw3"
let vf = -1
meas tran vf avg v(out) from=7.8u to=8u
let band = 0.02*vf
let err = abs(v(out) - vf)
let ts = -1
meas tran ts when err=band cross=last
if ts > 5u
  let settle_ns = (ts - 5u)*1e9
  echo "settle_ns = $&settle_ns"
end
.endc
.end
