* loop gain, crossover and phase margin of each ac run
* Each plot in $loop_runs holds loop_h, the closed-loop transfer H (the share of an injected current that
* the loop returns), and the loop gain is T = H / (1 - H). Every run prints lg0_db, |T| at its first point.
* When every run has a unity crossing, fc_mhz and pm_deg are printed for each. Otherwise only the runs
* with a crossing print pm_found_deg, so a loop without one leaves the row unmeasured.
.control
set loop_total = 0
set loop_count = 0
set loop_pms = ( )
set loop_fcs = ( )
foreach loop_run $loop_runs
  setplot $loop_run
  let loop_n = $loop_total + 1
  set loop_total = $&loop_n

  let loop_t = loop_h / (1 - loop_h)
  let loop_db = db(loop_t)
  let loop_ph = cph(loop_t) * 180 / pi
  let loop_lg0 = loop_db[0]
  echo "lg0_db = $&loop_lg0"

  let loop_fc = 0
  meas ac loop_fc when loop_db = 0 fall = 1
  if loop_fc > 0
    meas ac loop_pc find loop_ph at = loop_fc
    let loop_pm = 180 + loop_pc
    let loop_fc_mhz = loop_fc / 1e6
    set loop_pms = ( $loop_pms $&loop_pm )
    set loop_fcs = ( $loop_fcs $&loop_fc_mhz )
    let loop_c = $loop_count + 1
    set loop_count = $&loop_c
  end
end
let loop_missing = $loop_total - $loop_count
if loop_missing = 0 and $loop_total > 0
  foreach loop_value $loop_fcs
    echo "fc_mhz = $loop_value"
  end
  foreach loop_value $loop_pms
    echo "pm_deg = $loop_value"
  end
else
  foreach loop_value $loop_pms
    echo "pm_found_deg = $loop_value"
  end
end
.endc
