* compression of the chain at 25 uA on I against 10 uA, drive at the typical Gm
.include $ROOT/benches/chain.inc

* DC on I only
VPD pd 0 0
VENV env 0 0
VDCI dci 0 0
.save v(out)

* gm_cal.ctl is left out, so the drive keeps the typical Gm at every corner. The 25 uA point (1.25 FS)
* then carries this corner's Gm spread, and it must not clip.
.control
set num_threads=1
dc vdci 0 25 5
let clip_sig = v(out)
.endc
.include $ROOT/benches/measure/clip.ctl
.end
