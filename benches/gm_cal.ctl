* gm_cal.ctl: this corner's Gm at full scale, and the drive scaled by it so that A uA reaches the core as
* A uA. Two operating points at +-20 uA of DC drive read x, the difference of the currents ($gmcal_param,
* id when unset) of the devices $gmcal_p and $gmcal_m: by default the I transconductor's bus diodes, GNP
* carrying S + x/2 and GNM S - x/2. Gm is the drive's gm times x's swing over the 40 uA asked for; it is
* printed as gm_uav and set as gm. A missing device or a swing that is not positive sets and prints nothing.
.save v(dci)
.control
set num_threads=1
if $?gmcal_p = 0
  set gmcal_p = m.xdut.xgmi.xm8.msky130_fd_pr__nfet_01v8
  set gmcal_m = m.xdut.xgmi.xm10.msky130_fd_pr__nfet_01v8
end
if $?gmcal_param = 0
  set gmcal_param = id
end
* the drive's gm before calibration: chain.inc's .param gm
if $?gmcal_start = 0
  set gmcal_start = 84.45e-6
end

* the bench's own DC on I is taken off, so the drive is +-20 uA around zero; each op makes a new
* plot, so readings are carried in variables
op
let gmcal_dp = 20 - v(dci)
let gmcal_dm = -20 - v(dci)
set gmcal_dp_str = $&gmcal_dp
set gmcal_dm_str = $&gmcal_dm

alter vcal dc = $gmcal_dp_str
op
let gmcal_x = 0
let gmcal_x = @{$gmcal_p}[$gmcal_param] - @{$gmcal_m}[$gmcal_param]
set gmcal_xp_str = $&gmcal_x

alter vcal dc = $gmcal_dm_str
op
let gmcal_x = 0
let gmcal_x = @{$gmcal_p}[$gmcal_param] - @{$gmcal_m}[$gmcal_param]
alter vcal dc = 0

* a missing device leaves x at zero in either op
let gmcal_swing = ($gmcal_xp_str - gmcal_x) / 40e-6
let gmcal_ok = ($gmcal_xp_str ne 0) and (gmcal_x ne 0) and (gmcal_swing gt 0)
if gmcal_ok
  let gmcal_gm = $gmcal_start * gmcal_swing
  let gm_uav = gmcal_gm * 1e6
  echo "gm_uav = $&gm_uav"
  alterparam gm = $&gmcal_gm
  reset
end
.endc
