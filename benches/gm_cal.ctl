* this corner's Gm at full scale, to scale the drive so that A uA reaches the core as A uA
* Two operating points drive I at +20 and -20 uA through VCAL, net of the bench's own v(dci). Each reads
* x as $gmcal_param of $gmcal_p minus that of $gmcal_m. The defaults are id and the I transconductor's
* bus diodes, GNP carrying S + x/2 and GNM S - x/2. Gm is the drive's gm before calibration
* ($gmcal_start, 84.45e-6 by default) times the swing of x over the 40 uA asked for. It is printed as
* gm_uav in uA/V and set as the parameter gm, followed by a reset. A missing device (x left at zero) or
* a swing that is not positive sets and prints nothing.
.save v(dci)
.control
set num_threads=1

* defaults
if $?gmcal_p = 0
  set gmcal_p = m.xdut.xgmi.xm8.msky130_fd_pr__nfet_01v8
  set gmcal_m = m.xdut.xgmi.xm10.msky130_fd_pr__nfet_01v8
end
if $?gmcal_param = 0
  set gmcal_param = id
end
* chain.inc's .param gm
if $?gmcal_start = 0
  set gmcal_start = 84.45e-6
end

* +-20 uA around zero, the bench's DC taken off
* Each op makes a new plot, so the readings are carried in variables.
op
let gmcal_dp = 20 - v(dci)
let gmcal_dm = -20 - v(dci)
set gmcal_dp_str = $&gmcal_dp
set gmcal_dm_str = $&gmcal_dm

* x at +20 uA
alter vcal dc = $gmcal_dp_str
op
let gmcal_x = 0
let gmcal_x = @{$gmcal_p}[$gmcal_param] - @{$gmcal_m}[$gmcal_param]
set gmcal_xp_str = $&gmcal_x

* x at -20 uA
alter vcal dc = $gmcal_dm_str
op
let gmcal_x = 0
let gmcal_x = @{$gmcal_p}[$gmcal_param] - @{$gmcal_m}[$gmcal_param]
alter vcal dc = 0

* Gm, unless a missing device left x at zero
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
