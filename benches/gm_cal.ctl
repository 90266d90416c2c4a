* gm_cal.ctl: this corner's Gm at full scale, read from the I transconductor's bus diodes
* (GNP carries S + x/2, GNM S - x/2) at +-20 uA of DC drive; sets gm so that A uA reaches the core as A uA.
.save v(dci)
.control
set num_threads=1

* the bench's own DC on I is taken off, so the drive is +-20 uA around zero; each op makes a new
* plot, so readings are carried in variables
op
let cal_p = 20 - v(dci)
let cal_m = -20 - v(dci)
set cal_p_str = $&cal_p
set cal_m_str = $&cal_m

alter vcal dc = $cal_p_str
op
let xcal_p = @m.xdut.xgmi.xm8.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xgmi.xm10.msky130_fd_pr__nfet_01v8[id]
set xcal_p_str = $&xcal_p

alter vcal dc = $cal_m_str
op
let xcal_m = @m.xdut.xgmi.xm8.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xgmi.xm10.msky130_fd_pr__nfet_01v8[id]
alter vcal dc = 0

* 84.45e-6 is the value gm starts at in chain.inc
let gm_ratio = ($xcal_p_str - xcal_m) / 40e-6
let gm_corner = 84.45e-6 * gm_ratio
alterparam gm = $&gm_corner
reset
let gm_uav = gm_corner * 1e6
echo "gm_uav = $&gm_uav"
.endc
