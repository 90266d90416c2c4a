* handover_named: two pairs named by $handover_names, the first with dips of 0.6 / 0.1 uA (0.04431 pC), the
* second with 0.2 / 0.1 uA (0.008862 pC); each charge is printed under its own pair's name
* expect: big_pc = 0.04431 +- 0.2%
* expect: small_pc = 0.008862 +- 0.2%
* expect: fail handover_pc
VX x 0 0
R1 x 0 1k
.control
set handover_runs = ( )
set handover_names = ( big_pc small_pc )
foreach fast 0.6 0.2
  foreach ts 1 100
    let tstep = 1n * $ts
    let tstop = 1.6u * $ts
    tran $&tstep $&tstop
    let u = time / $ts
    let ho_a = (18.48 + 4.81 * (0.8 - u * 1e6)) * 1e-6
    let ho_b = (18.48 - 4.81 * (0.8 - u * 1e6)) * 1e-6
    let ho_max = (ho_a + ho_b + abs(ho_a - ho_b)) / 2
    let ho_depth = $fast * 1e-6 * ($ts lt 2) + 0.1e-6 * ($ts gt 2)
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
end
.endc
.include ../../benches/measure/handover.ctl
.end
