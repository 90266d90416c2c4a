* drivers.inc: the max core with real input drivers and real bias, its node A on net ina, shared by the core
* benches (static, bandwidth, stability, handover); each bench loads ina itself. Each core input is driven by a copy of the
* combiner's output stage: a 17-finger P copy and a 17-finger N copy, both cascoded, gates from
* low-voltage-cascode bus diodes fed with S + x/2 and S - x/2. A bench sets x of input k, in uA,
* as the voltage of node ck (1 V = 1 uA); an AC part on ck is an AC input current.
.include $ROOT/ip/kokphasemax.spice

VDD vdd 0 {vdd}
IREF vdd nb 10u
VPD pd 0 0
XB vdd 0 nb pd pb nc pc vc1 vb1 kpm_bias

.subckt drv vdd vss out pc nc ctl s=15u
BP gpp vss I = {s} + 0.5e-6 * v(ctl)
XPD1 px gpp vdd vdd sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=9.86 as=10.44 pd=77.86 ps=82.44
XPD2 gpp pc px vdd sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=9.86 as=10.44 pd=77.86 ps=82.44
BN vdd gnm I = {s} - 0.5e-6 * v(ctl)
XND2 gnm nc nx vss sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=4.93 as=5.51 pd=38.93 ps=43.51
XND1 nx gnm vss vss sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=4.93 as=5.51 pd=38.93 ps=43.51
XPO1 py gpp vdd vdd sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=9.86 as=10.44 pd=77.86 ps=82.44
XPO2 out pc py vdd sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=9.86 as=10.44 pd=77.86 ps=82.44
XNO2 out nc ny vss sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=4.93 as=5.51 pd=38.93 ps=43.51
XNO1 ny gnm vss vss sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=4.93 as=5.51 pd=38.93 ps=43.51
* the bus and output wire loads the combiner carries
CWG gpp vss 20f
CWN gnm vss 20f
CWO out vss 10f
.ends drv

XD0 vdd 0 d0 pc nc c0 drv
XD1 vdd 0 d1 pc nc c1 drv
XD2 vdd 0 d2 pc nc c2 drv
XD3 vdd 0 d3 pc nc c3 drv
XD4 vdd 0 d4 pc nc c4 drv
XD5 vdd 0 d5 pc nc c5 drv
XD6 vdd 0 d6 pc nc c6 drv
XD7 vdd 0 d7 pc nc c7 drv

* zero-volt ammeters: the core is judged against the currents that really enter it and leave node A
VA0 d0 in0 0
VA1 d1 in1 0
VA2 d2 in2 0
VA3 d3 in3 0
VA4 d4 in4 0
VA5 d5 in5 0
VA6 d6 in6 0
VA7 d7 in7 0
VAO ina outa 0

XCORE vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 vb1 vc1 nb outa kpm_maxcore
