* clip: the chain at fixed I voltages of 10 and 25 uA over the typical Gm, no per-corner scaling: the
* corner spread of Gm times 1.25 FS must not clip (clip_125fs)
.include $ROOT/benches/chain.inc
VPD pd 0 0
VENV env 0 0
VDCI dci 0 0
.save v(out)
.control
set num_threads=1
dc vdci 0 25 5
let clip_sig = v(out)
.endc
.include $ROOT/benches/measure/clip.ctl
.end
