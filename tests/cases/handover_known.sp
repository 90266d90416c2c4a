* handover_known: benches/measure/handover.ctl on two synthetic pairs. Inputs a and b cross at 18.48 uA, each
* moving 4.81 uA/us; the output is the max less a steady 0.05 uA, and less a Gaussian dip of 0.6 uA (fast
* run) or 0.1 uA (slow run) at the crossing: lag 0.5 / 4.81 us = 103.95 ns, dip 3.247%, tie 0.1 uA
* expect: handover_ns = 103.95 +- 0.2%
* expect: dip_pct = 3.247 +- 0.2%
* expect: tie_dip_ua = 0.1 +- 0.001
* The lost charge is the dips' difference times 50 ns sqrt(pi): (0.6 - 0.1) uA gives 0.04431 pC. The new
* node is at 0.77 V (fast) and 1.19 V (slow) at the crossing, the old winner's at 1.29 V.
* expect: handover_pc = 0.04431 +- 0.2%
* expect: node_fast_v = 0.77 +- 0.001
* expect: node_slow_v = 1.19 +- 0.001
* expect: v_win_v = 1.29 +- 0.001
VX x 0 0
R1 x 0 1k
.control
set handover_runs = ( )
foreach ts 1 100
  let tstep = 1n * $ts
  let tstop = 1.6u * $ts
  tran $&tstep $&tstop
  let u = time / $ts
  let ho_a = (18.48 + 4.81 * (0.8 - u * 1e6)) * 1e-6
  let ho_b = (18.48 - 4.81 * (0.8 - u * 1e6)) * 1e-6
  let ho_max = (ho_a + ho_b + abs(ho_a - ho_b)) / 2
  let ho_depth = 0.6e-6 * ($ts lt 2) + 0.1e-6 * ($ts gt 2)
  let ho_out = ho_max - 0.05e-6 - ho_depth * exp(-((u - 0.8e-6) / 50e-9) ^ 2)
  let ho_from = 0.3e-6 * $ts
  let ho_cross = 0.4e-6 * $ts
  let ho_to = 1.2e-6 * $ts
  let ho_at = 0.8e-6 * $ts
  let ho_scale = $ts
  let ho_vnew = 0.37 + 0.5 * u * 1e6 + 0.42 * ($ts gt 2)
  let ho_vold = 1.29 - 0.1 * (u * 1e6 - 0.8)
  let ho_rate = 4.81 / $ts
  let ho_level = 18.48
  set handover_runs = ( $handover_runs $curplot )
end
.endc
.include ../../benches/measure/handover.ctl
.end
