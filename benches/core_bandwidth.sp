* max-path small-signal bandwidth of the max core, input 0 at 10 uA DC, others at zero
* The bias and the out mirror are read from ip/ here because signoff/maxcore.toml lists only kpm_maxcore.
.include $ROOT/ip/kpm_bias.spice
.include $ROOT/ip/kpm_outmirror.spice
.include $ROOT/benches/drivers.inc

* out mirror and the AGC filter's input
XOM vdd 0 ina nb pd out kpm_outmirror
CL out 0 1p

* input currents, 1 V = 1 uA
VC0 c0 0 10
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 0
VC4 c4 0 0
VC5 c5 0 0
VC6 c6 0 0
VC7 c7 0 0

* AC test current into input 0
* IZ carries no DC. The input's driver sets the DC and loads the node as in the chain.
IZ 0 in0 DC 0 AC 1u

.control
set num_threads=1
ac dec 40 100k 2g
let bw_h = i(vao)
.endc
.include $ROOT/benches/measure/bandwidth.ctl
.end
