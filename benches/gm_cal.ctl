* gm_cal.ctl: this corner's Gm at full scale, read from the I transconductor's bus diodes
* (GNP carries S + x/2, GNM S - x/2) at +-20 uA of DC drive; sets gm so that A uA reaches the core as A uA.
.control
set num_threads=1
alter vcal dc = 20
op
let xcal_p = @m.xdut.xgmi.xm8.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xgmi.xm10.msky130_fd_pr__nfet_01v8[id]
alter vcal dc = -20
op
let xcal_m = @m.xdut.xgmi.xm8.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xgmi.xm10.msky130_fd_pr__nfet_01v8[id]
alter vcal dc = 0
let gm_ratio = (xcal_p - xcal_m) / 40e-6
* 84.45e-6 is the value gm starts at in chain.inc
let gm_corner = 84.45e-6 * gm_ratio
alterparam gm = $&gm_corner
reset
let gm_uav = gm_corner * 1e6
echo "gm_uav = $&gm_uav"
.endc
