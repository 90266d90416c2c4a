* combiner: kpm_combiner gains, diagonal ratio and offsets
* Block bench (review findings R5, R6). Eight gate buses from bench-fed low-voltage-cascode diodes of exactly
* the kpm_gm bus sizes, fed with S +- x/2 (S = 15 uA); NC and PC from bench-fed diodes as kpm_bias makes them;
* each output into a node held at the core input's level (v_win = 1.0 V; 0.6 to 1.25 V for r_out).
.include $ROOT/ip/kpm_combiner.spice
.param s=15u
* resistor lengths above the NC and PC diodes: set so the 5 uA replica bottoms sit at V_DS = 0.25 V at tt
.param lnc=48 lpc=18.7

VDD vdd 0 {vdd}
* the combiner's own supply, so idd_ua is its current alone
VDDC vddc 0 {vdd}

* ---- cascode gates (kpm_bias's NC and PC branches, 5 uA each) -----------------------------------------
* NC = V_GS(NB diode, W=2 L=2) + 5 uA * R; R chosen so a 5 uA NB device under its NC cascode sits at 0.25 V
INC vdd nc 5u
XRNC nc nbd 0 sky130_fd_pr__res_high_po_0p35 l={lnc}
XMNB nbd nbd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PC = VDD - V_SG(PB diode, W=4 L=2) - 5 uA * R, same aim for the P side
IPC pc 0 5u
XRPC pbd pc 0 sky130_fd_pr__res_high_po_0p35 l={lpc}
XMPB pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replicas of one 5 uA cascoded unit each side: their bottoms' V_DS is the check on lnc, lpc
XMNR1 nrep nbd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR2 vdd nc nrep 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR1 prep pbd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR2 0 pc prep vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- signal: x_I and x_Q in uA, as control voltages of the bench's bus currents -------------------------
VXI xi 0 0
VXQ xq 0 0

* ---- bus diodes, exactly the kpm_gm sizes; each fed S + x/2 or S - x/2 through a 100 MOhm source resistance
* (the order of a folded-cascode output); the buses' wire load is inside the block
.subckt busn G NC
XB b G 0 0 sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XC G NC b 0 sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
.ends busn
.subckt busp G PC VDD
XB b G VDD VDD sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XC G PC b VDD sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
.ends busp

XGNPI gnpi nc busn
XGNMI gnmi nc busn
XGPPI gppi pc vdd busp
XGPMI gpmi pc vdd busp
XGNPQ gnpq nc busn
XGNMQ gnmq nc busn
XGPPQ gppq pc vdd busp
XGPMQ gpmq pc vdd busp
* N buses: current pushed in from VDD; P buses: current pulled out to VSS; G terms add +-x/2 (0.5 uA per unit)
ISNPI vdd gnpi {s}
GXNPI vdd gnpi xi 0 0.5u
RSNPI vdd gnpi 100Meg
ISNMI vdd gnmi {s}
GXNMI vdd gnmi xi 0 -0.5u
RSNMI vdd gnmi 100Meg
ISPPI gppi 0 {s}
GXPPI gppi 0 xi 0 0.5u
RSPPI gppi 0 100Meg
ISPMI gpmi 0 {s}
GXPMI gpmi 0 xi 0 -0.5u
RSPMI gpmi 0 100Meg
ISNPQ vdd gnpq {s}
GXNPQ vdd gnpq xq 0 0.5u
RSNPQ vdd gnpq 100Meg
ISNMQ vdd gnmq {s}
GXNMQ vdd gnmq xq 0 -0.5u
RSNMQ vdd gnmq 100Meg
ISPPQ gppq 0 {s}
GXPPQ gppq 0 xq 0 0.5u
RSPPQ gppq 0 100Meg
ISPMQ gpmq 0 {s}
GXPMQ gpmq 0 xq 0 -0.5u
RSPMQ gpmq 0 100Meg

* ---- the block -----------------------------------------------------------------------------------------
XDUT vddc 0 gnpi gnmi gppi gpmi gnpq gnmq gppq gpmq nc pc in0 in1 in2 in3 in4 in5 in6 in7 kpm_combiner

* ---- outputs held at the core input's level; i(VHk) > 0 is current into the core input ---------------------
VHOLD vh 0 1.0
VH0 in0 vh 0
VH1 in1 vh 0
VH2 in2 vh 0
VH3 in3 vh 0
VH4 in4 vh 0
VH5 in5 vh 0
VH6 in6 vh 0
VH7 in7 vh 0

.control
set num_threads=1
* bad = 1 once the operating point is not the designed one: then no figure is printed
set bad = 0

* ---- 1) zero signal, outputs at 1.0 V: offsets, supply current, operating point ---------------------------
op
let ov = vector(8)
let ov[0] = i(vh0)
let ov[1] = i(vh1)
let ov[2] = i(vh2)
let ov[3] = i(vh3)
let ov[4] = i(vh4)
let ov[5] = i(vh5)
let ov[6] = i(vh6)
let ov[7] = i(vh7)
let offmax = vecmax(abs(ov)) * 1e6
let offfam = ((ov[1] + ov[3] + ov[5] + ov[7]) - (ov[0] + ov[2] + ov[4] + ov[6])) / 4 * 1e6
let idd = -i(vddc) * 1e6
let ovna = ov * 1e9
* a real operating point has the bias replicas' bottoms near 0.25 V and the copies conducting
let vnc = v(nc)
let vpc = v(pc)
let vnrep = v(nrep)
let vprep = v(vdd) - v(prep)
let vgn = v(gnpi)
let vgp = v(vdd) - v(gppi)
let vbn = v(xgnpi.b)
let vbp = v(vdd) - v(xgppi.b)
let vp0 = v(vdd) - v(xdut.p0)
let vn0 = v(xdut.n0)
let vp1 = v(vdd) - v(xdut.p1)
let vn1 = v(xdut.n1)
if (vnrep < 0.1) | (vnrep > 0.5) | (vprep < 0.1) | (vprep > 0.5) | (idd < 50) | (vgn > 1.2) | (vgp > 1.5)
  set bad = 1
end
echo "op: NC $&vnc PC $&vpc  replica V_DS n $&vnrep p $&vprep"
echo "op: bus V_GS n $&vgn V_SG p $&vgp  bus bottom V_DS n $&vbn V_SD p $&vbp"
echo "op: copy bottoms V_DS/V_SD  IN0 n $&vn0 p $&vp0  IN1 n $&vn1 p $&vp1"
echo "op: output currents at x = 0, nA: $&ovna"
if $bad = 0
  echo "off_max_ua = $&offmax"
  echo "off_family_ua = $&offfam"
  echo "idd_ua = $&idd"
end

* ---- 2) gains: x_I swept -FS..+FS, x_Q = 0, outputs at 1.0 V; chords over the full scale -----------------
dc vxi -20 20 10
let g0 = (i(vh0)[4] - i(vh0)[0]) / 40e-6
let g1 = (i(vh1)[4] - i(vh1)[0]) / 40e-6
let g4 = (i(vh4)[4] - i(vh4)[0]) / 40e-6
let g7 = (i(vh7)[4] - i(vh7)[0]) / 40e-6
let rdiag = g1 / g0
echo "op: gains IN0 $&g0 IN1 $&g1 IN4 $&g4 IN7 $&g7"
if $bad = 0
  echo "gain_axis = $&g0"
  echo "ratio_diag = $&rdiag"
end

* ---- 3) output resistance: outputs swept 0.6..1.25 V at x = 0 and x_I = x_Q = +-FS -----------------------
set gmax = 0
foreach xs -20 0 20
  alter vxi dc = $xs
  alter vxq dc = $xs
  dc vhold 0.6 1.25 0.01
  let gv = vector(8)
  let gv[0] = vecmax(abs(deriv(i(vh0))))
  let gv[1] = vecmax(abs(deriv(i(vh1))))
  let gv[2] = vecmax(abs(deriv(i(vh2))))
  let gv[3] = vecmax(abs(deriv(i(vh3))))
  let gv[4] = vecmax(abs(deriv(i(vh4))))
  let gv[5] = vecmax(abs(deriv(i(vh5))))
  let gv[6] = vecmax(abs(deriv(i(vh6))))
  let gv[7] = vecmax(abs(deriv(i(vh7))))
  let gvm = vecmax(gv)
  let rk = 1 / gvm / 1e6
  echo "op: x = $xs uA, least r_out $&rk MOhm"
  if gvm > $gmax
    set gmax = "$&gvm"
  end
end
let rout = 1 / $gmax / 1e6
if $bad = 0
  echo "rout_mohm = $&rout"
end

* ---- 4) saturation margin, BSIM4's own V_dsat: P devices with outputs at 1.25 V, N devices at 0.55 V,
* ---- at x = 0 and x_I = x_Q = +-FS (every device at its least and most current) --------------------------
set mmin = 10
foreach xs -20 0 20
  alter vxi dc = $xs
  alter vxq dc = $xs
  alter vhold dc = 1.25
  op
  let mv = vector(20)
  let mv[0] = abs(@m.xdut.xp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp0.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[1] = abs(@m.xdut.xpc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpc0.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[2] = abs(@m.xdut.xp1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp1a.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[3] = abs(@m.xdut.xp1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp1b.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[4] = abs(@m.xdut.xpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpc1.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[5] = abs(@m.xdut.xp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp2.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[6] = abs(@m.xdut.xpc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpc2.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[7] = abs(@m.xdut.xp3a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp3a.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[8] = abs(@m.xdut.xp3b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp3b.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[9] = abs(@m.xdut.xpc3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpc3.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[10] = abs(@m.xdut.xp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp4.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[11] = abs(@m.xdut.xpc4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpc4.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[12] = abs(@m.xdut.xp5a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp5a.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[13] = abs(@m.xdut.xp5b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp5b.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[14] = abs(@m.xdut.xpc5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpc5.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[15] = abs(@m.xdut.xp6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp6.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[16] = abs(@m.xdut.xpc6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpc6.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[17] = abs(@m.xdut.xp7a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp7a.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[18] = abs(@m.xdut.xp7b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp7b.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[19] = abs(@m.xdut.xpc7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpc7.msky130_fd_pr__pfet_01v8[vdsat])
  let mk = vecmin(mv)
  let mvmv = mv * 1e3
  echo "op: x = $xs uA, P margin at 1.25 V $&mk V; by device (XP0 XPC0 XP1a XP1b XPC1 .. XPC7), mV: $&mvmv"
  if mk < $mmin
    set mmin = "$&mk"
  end
  alter vhold dc = 0.55
  op
  let mv = vector(20)
  let mv[0] = abs(@m.xdut.xn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn0.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[1] = abs(@m.xdut.xnc0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xnc0.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[2] = abs(@m.xdut.xn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn1a.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[3] = abs(@m.xdut.xn1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn1b.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[4] = abs(@m.xdut.xnc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xnc1.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[5] = abs(@m.xdut.xn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn2.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[6] = abs(@m.xdut.xnc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xnc2.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[7] = abs(@m.xdut.xn3a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn3a.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[8] = abs(@m.xdut.xn3b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn3b.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[9] = abs(@m.xdut.xnc3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xnc3.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[10] = abs(@m.xdut.xn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn4.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[11] = abs(@m.xdut.xnc4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xnc4.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[12] = abs(@m.xdut.xn5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn5a.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[13] = abs(@m.xdut.xn5b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn5b.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[14] = abs(@m.xdut.xnc5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xnc5.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[15] = abs(@m.xdut.xn6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn6.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[16] = abs(@m.xdut.xnc6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xnc6.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[17] = abs(@m.xdut.xn7a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn7a.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[18] = abs(@m.xdut.xn7b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn7b.msky130_fd_pr__nfet_01v8[vdsat])
  let mv[19] = abs(@m.xdut.xnc7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xnc7.msky130_fd_pr__nfet_01v8[vdsat])
  let mk = vecmin(mv)
  let mvmv = mv * 1e3
  echo "op: x = $xs uA, N margin at 0.55 V $&mk V; by device (XN0 XNC0 XN1a XN1b XNC1 .. XNC7), mV: $&mvmv"
  if mk < $mmin
    set mmin = "$&mk"
  end
end
let margin = $mmin * 1e3
if $bad = 0
  echo "margin_mv = $&margin"
end
.endc
.end
