* handover_reversed: as handover_known with the dips swapped, 0.1 uA fast and 0.6 uA slow, at a tenth of the
* amplitude and slope. Inputs cross at 1.848 uA, each moving 0.481 uA/us: lag -0.5 / 0.481 us = -1039.5 ns, dip 5.411%, tie 0.6 uA
* expect: handover_ns = -1039.5 +- 0.2%
* expect: dip_pct = 5.411 +- 0.2%
* expect: tie_dip_ua = 0.6 +- 0.001
* The lost charge is (0.1 - 0.6) uA times 50 ns sqrt(pi): -0.04431 pC.
* expect: handover_pc = -0.04431 +- 0.2%
VX x 0 0
R1 x 0 1k
.control
set handover_runs = ( )
foreach ts 1 100
  let tstep = 1n * $ts
  let tstop = 1.6u * $ts
  tran $&tstep $&tstop
  let u = time / $ts
  let ho_a = (1.848 + 0.481 * (0.8 - u * 1e6)) * 1e-6
  let ho_b = (1.848 - 0.481 * (0.8 - u * 1e6)) * 1e-6
  let ho_max = (ho_a + ho_b + abs(ho_a - ho_b)) / 2
  let ho_depth = 0.1e-6 * ($ts lt 2) + 0.6e-6 * ($ts gt 2)
  let ho_out = ho_max - 0.05e-6 - ho_depth * exp(-((u - 0.8e-6) / 50e-9) ^ 2)
  let ho_from = 0.3e-6 * $ts
  let ho_cross = 0.4e-6 * $ts
  let ho_to = 1.2e-6 * $ts
  let ho_at = 0.8e-6 * $ts
  let ho_scale = $ts
  let ho_vnew = 0.37 + 0.5 * u * 1e6 + 0.42 * ($ts gt 2)
  let ho_vold = 1.29 - 0.1 * (u * 1e6 - 0.8)
  let ho_rate = 0.481 / $ts
  let ho_level = 1.848
  set handover_runs = ( $handover_runs $curplot )
end
.endc
.include ../../benches/measure/handover.ctl
.end
