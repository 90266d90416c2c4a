* gm_window: kpm_gm DC window and compression to +-1.25 FS
* Review bench for R3 (the Gm input stage has no CM window). One kpm_gm, bias from bench-fed diodes of the
* kpm_bias sizes, inputs through 1 kohm each, every bus loaded by the 41 unit fingers of copies the combiner
* hangs on it (17 measured into a node held at 0.9 V, 24 more into the same node).
* Prints: gm_uav, x_fs_vin, compression_db, s_ua, margin_mv (device op-point V_DS - V_dsat, least over
* the tail, pair, loads, cascodes and bus devices, over +-1.25 FS), idd_ua; then margin_cm_lo_mv and
* margin_cm_hi_mv (same, input CM 0.1 V below and above), bus_bw0_hz and bus_bw_hz (-3 dB of the
* weakest bus current at zero input and with the bus at its least current, 1.25 FS), op lines at zero input.
.include $ROOT/ip/kpm_gm.spice
.param vcm=1.40
VDD vdd 0 {vdd}

* ---- bias, as kpm_bias delivers it: 5 uA into diodes of exactly the kpm_bias sizes
INB vdd nb 5u
XBN nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IPB pb 0 5u
XBP pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NC: resistor above an NB-size diode; R sets NC = V_GS(W2/L0.5, 5 uA) + 0.25 V (checked by the replica below)
INC vdd nc 5u
RNC nc ncd {RNCV}
XBNC ncd ncd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PC: resistor below a PB-size diode; R sets PC = VDD - 0.25 V - V_SG(W4/L0.5, 5 uA)
IPC pc 0 5u
RPC pcd pc {RPCV}
XBPC pcd pcd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.param RNCV=44k RPCV=22k
* replicas that show the cascoded unit's V_DS (5 uA units on NB+NC and PB+PC)
XRN1 rn1 nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 vdd nc rn1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP1 rp1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP2 0 pc rp1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input: CM +- half the differential (VDIF is swept), each through 1 kohm
VCM cm 0 {vcm}
VDIF vd 0 dc 0 ac 1
EIP sip cm vd 0 0.5
EIN sin cm vd 0 -0.5
RIP sip inp 1k
RIN sin inn 1k

* ---- the block; VDDG measures its own supply current
VDDG vdd vddg 0
XDUT vddg 0 inp inn nb pb nc pc gnp gnm gpp gpm kpm_gm

* ---- next stage: per bus 41 unit fingers of copies (17 measured + 24), cascoded as in the combiner,
* drains into a node held at 0.9 V (the combiner output's mid window)
VH h09 0 0.9
* N copies of GNP and GNM (sink)
VMNP h09 dnp 0
XLNP1 cnp gnp 0 0 sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XLNP2 dnp nc cnp 0 sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XLNP3 cnp2 gnp 0 0 sky130_fd_pr__nfet_01v8 W=48 L=2 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XLNP4 h09 nc cnp2 0 sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
VMNM h09 dnm 0
XLNM1 cnm gnm 0 0 sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XLNM2 dnm nc cnm 0 sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XLNM3 cnm2 gnm 0 0 sky130_fd_pr__nfet_01v8 W=48 L=2 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XLNM4 h09 nc cnm2 0 sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
* P copies of GPP and GPM (source)
VMPP dpp h09 0
XLPP1 cpp gpp vdd vdd sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XLPP2 dpp pc cpp vdd sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XLPP3 cpp2 gpp vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=2 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
XLPP4 h09 pc cpp2 vdd sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
VMPM dpm h09 0
XLPM1 cpm gpm vdd vdd sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XLPM2 dpm pc cpm vdd sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XLPM3 cpm2 gpm vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=2 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
XLPM4 h09 pc cpm2 vdd sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5

.control
* every device of the block, for the least V_DS - V_dsat
set margin_devices = ( m.xdut.xm1.msky130_fd_pr__nfet_01v8 m.xdut.xm2.msky130_fd_pr__nfet_01v8 m.xdut.xm3.msky130_fd_pr__nfet_01v8 m.xdut.xm4.msky130_fd_pr__pfet_01v8 m.xdut.xm5.msky130_fd_pr__pfet_01v8 m.xdut.xm6.msky130_fd_pr__pfet_01v8 m.xdut.xm7.msky130_fd_pr__pfet_01v8 )
set margin_devices = ( $margin_devices m.xdut.xm8.msky130_fd_pr__nfet_01v8 m.xdut.xm9.msky130_fd_pr__nfet_01v8 m.xdut.xm10.msky130_fd_pr__nfet_01v8 m.xdut.xm11.msky130_fd_pr__nfet_01v8 m.xdut.xm12.msky130_fd_pr__nfet_01v8 m.xdut.xm13.msky130_fd_pr__nfet_01v8 )
set margin_devices = ( $margin_devices m.xdut.xm14.msky130_fd_pr__nfet_01v8 m.xdut.xm15.msky130_fd_pr__nfet_01v8 m.xdut.xm16.msky130_fd_pr__pfet_01v8 m.xdut.xm17.msky130_fd_pr__pfet_01v8 m.xdut.xm18.msky130_fd_pr__pfet_01v8 m.xdut.xm19.msky130_fd_pr__pfet_01v8 )
set num_threads=1
save v(vd) v(nb) v(pb) v(nc) v(pc) v(rn1) v(rp1) v(vdd)
save v(gnp) v(gnm) v(gpp) v(gpm) v(xdut.t) v(xdut.sp) v(xdut.d1) v(xdut.d2)
save i(vddg) i(vmnp) i(vmnm) i(vmpp) i(vmpm)
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm12.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm12.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm13.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm13.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm14.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm14.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm15.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm15.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm16.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm16.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm17.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm17.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm18.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm18.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm19.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm19.msky130_fd_pr__pfet_01v8[vdsat]

* ---- 1. DC sweep of the differential input past +-1.25 FS at the nominal CM; 2.5 mV steps, index 160 is zero
dc VDIF -0.4 0.4 2.5m
let i0 = 160
* x as the combiner sees it: mean of the N-side and P-side differences of the measured 17-finger copies
let xn = i(vmnp) - i(vmnm)
let xp = i(vmpp) - i(vmpm)
let x = (xn + xp)/2
let gm = (x[i0+1] - x[i0-1])/(v(vd)[i0+1] - v(vd)[i0-1])
let gmu = gm*1e6
let snu = 1e6*(i(vmnp)[i0] + i(vmnm)[i0])/2
let idd = 1e6*i(vddg)[i0]
let v125 = 25u/gm
let v125m = -v125
set v125s = "$&v125"
* meas prints its own line (x_fs_vin, and the intermediate x125p, x125m); a failed one prints no value line
let x_fs_vin = 0
let x125p = 0
let x125m = 0
meas dc x_fs_vin when x=20u
meas dc x125p find x at=v125
meas dc x125m find x at=v125m
* judged: the sweep within +-1.25 FS
let margin_judged = abs(v(vd)) le v125
set margin_runs = ( $curplot margin_mv )

if gm > 0
  echo "gm_uav = $&gmu"
  echo "s_ua = $&snu"
  echo "idd_ua = $&idd"
end
if x125p > 0
  if x125m < 0
    let cw = 20*log10(25u/x125p)
    let cneg = 20*log10(25u/(-x125m))
    if cneg > cw
      let cw = cneg
    end
    echo "compression_db = $&cw"
  end
end
* operating point at zero input (V, uA)
let op_t = v(xdut.t)[i0]
let op_sp = v(xdut.sp)[i0]
let op_d1 = v(xdut.d1)[i0]
let op_gnp = v(gnp)[i0]
let op_gpp = v(gpp)[i0]
let op_nb = v(nb)[i0]
let op_pb = v(pb)[i0]
let op_nc = v(nc)[i0]
let op_pc = v(pc)[i0]
let op_s_p_ua = 1e6*(i(vmpp)[i0] + i(vmpm)[i0])/2
let op_tail_vdsat = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat][i0]
let op_load_vdsat = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat][i0])
let op_ncrep_vds = v(rn1)[i0]
let op_pcrep_vsd = v(vdd)[i0] - v(rp1)[i0]
echo "op_t = $&op_t"
echo "op_sp = $&op_sp"
echo "op_d1 = $&op_d1"
echo "op_gnp = $&op_gnp"
echo "op_gpp = $&op_gpp"
echo "op_nb = $&op_nb"
echo "op_pb = $&op_pb"
echo "op_nc = $&op_nc"
echo "op_pc = $&op_pc"
echo "op_s_p_ua = $&op_s_p_ua"
echo "op_tail_vdsat = $&op_tail_vdsat"
echo "op_load_vdsat = $&op_load_vdsat"
echo "op_ncrep_vds = $&op_ncrep_vds"
echo "op_pcrep_vsd = $&op_pcrep_vsd"

* ---- 2. CM window: the same sweep with the input CM 0.1 V below and above the nominal 1.40 V
alter VCM dc = 1.30
dc VDIF -0.4 0.4 2.5m
let margin_judged = abs(v(vd)) le $v125s
set margin_runs = ( $margin_runs $curplot margin_cm_lo_mv )
alter VCM dc = 1.50
dc VDIF -0.4 0.4 2.5m
let margin_judged = abs(v(vd)) le $v125s
set margin_runs = ( $margin_runs $curplot margin_cm_hi_mv )
alter VCM dc = 1.40

* ---- 3. bus poles: differential AC at zero input, then with the GNM/GPM buses at their least current
* (x = +1.25 FS, S - x/2 = 2.5 uA); the -3 dB of the P-bus copy current includes both bus poles
ac dec 20 10k 1g
let bp = mag(i(vmpp))
let lvl = bp[0]/sqrt(2)
let bus_bw0_hz = 0
meas ac bus_bw0_hz when bp=$&lvl fall=1
alter VDIF dc = $v125s
ac dec 20 10k 1g
let bp = mag(i(vmpm))
let lvl = bp[0]/sqrt(2)
let bus_bw_hz = 0
meas ac bus_bw_hz when bp=$&lvl fall=1
.endc
.include $ROOT/benches/measure/margin.ctl
.end
