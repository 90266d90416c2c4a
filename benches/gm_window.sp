* kpm_gm DC window, compression to +-1.25 FS and bus poles
.include $ROOT/ip/kpm_gm.spice
.include $ROOT/ip/kpm_bias.spice
.param vcm=1.40
VDD vdd 0 {vdd}

* bias block
IREF vdd nb 10u
VPD pd 0 0
XB vdd 0 nb pd pb nc pc vc1 vb1 kpm_bias

* differential input through 1 kohm
VCM cm 0 {vcm}
VDIF vd 0 dc 0 ac 1
EIP sip cm vd 0 0.5
EIN sin cm vd 0 -0.5
RIP sip inp 1k
RIN sin inn 1k

* block and its supply ammeter
VDDG vdd vddg 0
XDUT vddg 0 inp inn nb pb nc pc pd gnp gnm gpp gpm kpm_gm

* combiner load, 41 fingers a bus
* Only 17 fingers of each bus are measured. N copies drain into 0.9 V and P copies into 1.19 V, which is
* a winning core input at 10 uA.
VHN hn 0 0.9
VHP hp 0 1.19
VMNP hn dnp 0
XLNP1 cnp gnp 0 0 sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XLNP2 dnp nc cnp 0 sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XLNP3 cnp2 gnp 0 0 sky130_fd_pr__nfet_01v8 W=108 L=12 nf=24 ad=16.965 as=16.965 pd=124.54 ps=124.54
XLNP4 hn nc cnp2 0 sky130_fd_pr__nfet_01v8 W=108 L=0.5 nf=24 ad=16.965 as=16.965 pd=124.54 ps=124.54
VMNM hn dnm 0
XLNM1 cnm gnm 0 0 sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XLNM2 dnm nc cnm 0 sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XLNM3 cnm2 gnm 0 0 sky130_fd_pr__nfet_01v8 W=108 L=12 nf=24 ad=16.965 as=16.965 pd=124.54 ps=124.54
XLNM4 hn nc cnm2 0 sky130_fd_pr__nfet_01v8 W=108 L=0.5 nf=24 ad=16.965 as=16.965 pd=124.54 ps=124.54
VMPP dpp hp 0
XLPP1 dpp gpp vdd vdd sky130_fd_pr__pfet_01v8 W=238 L=8 nf=17 ad=36.54 as=36.54 pd=257.22 ps=257.22
XLPP2 hp gpp vdd vdd sky130_fd_pr__pfet_01v8 W=336 L=8 nf=24 ad=52.78 as=52.78 pd=371.54 ps=371.54
VMPM dpm hp 0
XLPM1 dpm gpm vdd vdd sky130_fd_pr__pfet_01v8 W=238 L=8 nf=17 ad=36.54 as=36.54 pd=257.22 ps=257.22
XLPM2 hp gpm vdd vdd sky130_fd_pr__pfet_01v8 W=336 L=8 nf=24 ad=52.78 as=52.78 pd=371.54 ps=371.54

.control
* signal devices for the margin
* Only the lower device of each load is listed, because the upper one runs in triode by design.
set margin_devices = ( m.xdut.xm1.msky130_fd_pr__nfet_01v8 m.xdut.xm2.msky130_fd_pr__nfet_01v8 m.xdut.xm3.msky130_fd_pr__nfet_01v8 m.xdut.xm4b.msky130_fd_pr__pfet_01v8 m.xdut.xm5b.msky130_fd_pr__pfet_01v8 m.xdut.xm6.msky130_fd_pr__pfet_01v8 )
set margin_devices = ( $margin_devices m.xdut.xm7.msky130_fd_pr__pfet_01v8 m.xdut.xm8.msky130_fd_pr__nfet_01v8 m.xdut.xm9.msky130_fd_pr__nfet_01v8 m.xdut.xm10.msky130_fd_pr__nfet_01v8 m.xdut.xm11.msky130_fd_pr__nfet_01v8 m.xdut.xm12.msky130_fd_pr__nfet_01v8 )
set margin_devices = ( $margin_devices m.xdut.xm13.msky130_fd_pr__nfet_01v8 m.xdut.xm14.msky130_fd_pr__nfet_01v8 m.xdut.xm15.msky130_fd_pr__nfet_01v8 m.xdut.xm16.msky130_fd_pr__pfet_01v8 m.xdut.xm17.msky130_fd_pr__pfet_01v8 m.xdut.xm18.msky130_fd_pr__pfet_01v8 )
set margin_devices = ( $margin_devices m.xdut.xm19.msky130_fd_pr__pfet_01v8 )
set num_threads=1

* saved vectors
save v(vd) v(nb) v(pb) v(nc) v(pc) v(vdd)
save v(gnp) v(gnm) v(gpp) v(gpm) v(xdut.t) v(xdut.sp) v(xdut.d1) v(xdut.d2) v(xdut.pl) v(xdut.x) v(xdut.pk) v(xdut.pgp) v(xdut.ngp)
save i(vddg) i(vmnp) i(vmnm) i(vmpp) i(vmpm)
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm4b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm4b.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm5b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm5b.msky130_fd_pr__pfet_01v8[vdsat]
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

* DC sweep at the nominal CM, zero at index 160
dc VDIF -0.4 0.4 2.5m
let i0 = 160

* x as the combiner sees it
let xn = i(vmnp) - i(vmnm)
let xp = i(vmpp) - i(vmpm)
let x = (xn + xp)/2

* margin window of +-1.25 FS
let gm = (x[i0+1] - x[i0-1])/(v(vd)[i0+1] - v(vd)[i0-1])
let v125 = 25u/gm
set v125s = "$&v125"
let margin_judged = abs(v(vd)) le v125
set margin_runs = ( $curplot margin_mv )

* Gm, compression, standing current and supply
let points_x = v(vd)
let points_gm_uav = x * 1e6
let points_compression_db = x
let points_s_ua = 1e6 * (i(vmnp) + i(vmnm)) / 2
let points_idd_ua = 1e6 * i(vddg)
set points_plot = $curplot
set points_jobs = ( slope gm_uav -2.5e-3 2.5e-3 comp compression_db 25e-6 2.5e-3 at s_ua 0 - at idd_ua 0 - )

* operating point at zero input
let op_t = v(xdut.t)[i0]
let op_sp = v(xdut.sp)[i0]
let op_d1 = v(xdut.d1)[i0]
let op_gnp = v(gnp)[i0]
let op_gpp = v(gpp)[i0]
let op_nb = v(nb)[i0]
let op_pb = v(pb)[i0]
let op_nc = v(nc)[i0]
let op_pc = v(pc)[i0]
let op_pl = v(xdut.pl)[i0]
let op_x = v(xdut.x)[i0]
let op_s_p = 1e6*(i(vmpp)[i0] + i(vmpm)[i0])/2
let op_tail = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat][i0]
let op_load = abs(@m.xdut.xm4b.msky130_fd_pr__pfet_01v8[vdsat][i0])
let op_nbus = v(xdut.ngp)[i0]
let op_pbus = v(vdd)[i0] - v(xdut.pgp)[i0]
echo "op: t $&op_t sp $&op_sp d1 $&op_d1 gnp $&op_gnp gpp $&op_gpp pl $&op_pl x $&op_x"
echo "op: nb $&op_nb pb $&op_pb nc $&op_nc pc $&op_pc"
echo "op: p copies $&op_s_p uA, tail vdsat $&op_tail, load vdsat $&op_load, n bus vds $&op_nbus, p bus vsd $&op_pbus"

* CM window at 1.30 V and 1.50 V
alter VCM dc = 1.30
dc VDIF -0.4 0.4 2.5m
let margin_judged = abs(v(vd)) le $v125s
set margin_runs = ( $margin_runs $curplot margin_cm_lo_mv )
alter VCM dc = 1.50
dc VDIF -0.4 0.4 2.5m
let margin_judged = abs(v(vd)) le $v125s
set margin_runs = ( $margin_runs $curplot margin_cm_hi_mv )
alter VCM dc = 1.40

* bus poles at zero input
* The P-bus copy current is read because its -3 dB includes both bus poles.
ac dec 20 10k 1g
let bw_h = i(vmpp)
set bw_figure = bus_bw0_mhz
.endc
.include $ROOT/benches/measure/bandwidth.ctl
.control

* bus poles at +1.25 FS
* Here the GNM and GPM buses carry their least current (S - x/2 = 2.5 uA).
alter VDIF dc = $v125s
ac dec 20 10k 1g
let bw_h = i(vmpm)
set bw_figure = bus_bw_mhz
.endc
.include $ROOT/benches/measure/bandwidth.ctl
.include $ROOT/benches/measure/margin.ctl
.include $ROOT/benches/measure/points.ctl
.end
