* max core fed by copies of the combiner's output stage
.include $ROOT/ip/kokphasemax.spice

* supply and bias
VDD vdd 0 {vdd}
IREF vdd nb 10u
VPD pd 0 0
XB vdd 0 nb pd pb nc pc vc1 vb1 kpm_bias

* one input's output stage, bus diodes at S + x/2 and S - x/2
* An axis input's copies have 17 unit fingers. With fingers=24 the stage stands for a diagonal input's
* two 12-finger copies on one bus, and the diodes carry 17/24 of the swing, so x is still the input's
* current.
.subckt drv vdd vss out pb nb nc ctl s=15u fingers=17

* P bus diode and PK, as kpm_gm XM16, XM17, XR22 to XM26
BP gpp vss I = {s} + 0.5e-6 * v(ctl) * 17 / {fingers}
XPD1 pgp gpp vdd vdd sky130_fd_pr__pfet_01v8 W=238 L=8 nf=17 ad=36.54 as=36.54 pd=257.22 ps=257.22
XPD2 gpp pk pgp vdd sky130_fd_pr__pfet_01v8 W=192 L=0.5 nf=24 ad=29 as=29 pd=219.48 ps=219.48
XPK1 vdd x vss sky130_fd_pr__res_high_po w=0.35 l=44
XPK2 x x xs vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.74 ps=13.74
XPK3 xs xs vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.74 ps=13.74
XPK4 pk pk x vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
XPK5 pk nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N bus diode, as kpm_gm XM10, XM11
BN vdd gnm I = {s} - 0.5e-6 * v(ctl) * 17 / {fingers}
XND1 ngm gnm vss vss sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XND2 gnm nc ngm vss sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22

* output copies, as kpm_combiner XP0, XN0, XNC0 (17 fingers) or XP1a/b, XN1a/b, XNC1 (24)
* Junction areas follow the combiner's devices at 17 and 24 fingers.
XPO po gpp vdd vdd sky130_fd_pr__pfet_01v8 W={14 * fingers} L=8 nf={fingers} ad={36.54 + 2.9 * (fingers - 17)} as={36.54 + 2.9 * (fingers - 17)} pd={257.22 + 20.414 * (fingers - 17)} ps={257.22 + 20.414 * (fingers - 17)}
XNO1 ny gnm vss vss sky130_fd_pr__nfet_01v8 W={4.5 * fingers} L=12 nf={fingers} ad={11.745 + 0.9321 * (fingers - 17)} as={11.745 + 0.9321 * (fingers - 17)} pd={86.22 + 6.843 * (fingers - 17)} ps={86.22 + 6.843 * (fingers - 17)}
XNO2 no nc ny vss sky130_fd_pr__nfet_01v8 W={4.5 * fingers} L=0.5 nf={fingers} ad={11.745 + 0.7457 * (fingers - 17)} as={11.745 + 0.7457 * (fingers - 17)} pd={86.22 + 5.474 * (fingers - 17)} ps={86.22 + 5.474 * (fingers - 17)}

* branch ammeters for the capacitance ledger
VPO po out 0
VNO no out 0
* The combiner's standing 1 uA source (XPS0) is left out, so each input carries the current its bench
* sets. A standing current would only shift it.

* wire loads
CWG gpp vss 40f
CWN gnm vss 40f
CWO out vss 10f
.ends drv

* one driver an input
* Input 1 takes a diagonal input's stage in the handover bench (alterparam fingers1 = 24).
.param fingers1 = 17
* A bench sets input k's differential current x in uA as the voltage on node ck (1 V = 1 uA), and an AC
* part on ck is an AC input current. Each bench loads node A (ina) itself.
XD0 vdd 0 d0 pb nb nc c0 drv
XD1 vdd 0 d1 pb nb nc c1 drv fingers={fingers1}
XD2 vdd 0 d2 pb nb nc c2 drv
XD3 vdd 0 d3 pb nb nc c3 drv
XD4 vdd 0 d4 pb nb nc c4 drv
XD5 vdd 0 d5 pb nb nc c5 drv
XD6 vdd 0 d6 pb nb nc c6 drv
XD7 vdd 0 d7 pb nb nc c7 drv

* core ammeters
* The core is judged against the currents that really enter it and leave node A.
VA0 d0 in0 0
VA1 d1 in1 0
VA2 d2 in2 0
VA3 d3 in3 0
VA4 d4 in4 0
VA5 d5 in5 0
VA6 d6 in6 0
VA7 d7 in7 0
VAO ina outa 0

* node A standing sink, six NB units (30 uA)
* Min-mode benches need it because the out mirror can only source, and in min mode the core returns
* current into node A.
.subckt asink a nb vss
XM1 a nb vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
.ends asink

* max core
XCORE vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 vb1 vc1 nb outa kpm_maxcore
