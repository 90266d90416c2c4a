* output lag and lost charge at a change of winner
* $handover_runs lists plots in pairs, a ramp at tone speed and then the same ramp $ho_scale times slower.
* Each plot holds the two crossing inputs' currents ho_a and ho_b and the output current ho_out, in
* amperes, and the new winner's and the old winner's node voltages ho_vnew and ho_vold. Its scalars are
* the window bounds ho_from, ho_cross and ho_to (steady before the crossing, then around it), the crossing
* time ho_at, each input's slope ho_rate (uA/us), the crossing level ho_level (uA) and the time scale
* ho_scale. $handover_names, if set, names each pair's charge figure (default handover_pc).
* The dip is the largest rise of max(a, b) - out over its steady value. Each pair prints handover_ns (the
* fast dip's excess over the slow dip, divided by the slope), dip_pct (the fast dip over the level),
* tie_dip_ua (the slow dip, the static part of the tie), the lost charge in pC (the integral of
* max(a, b) - out from ho_from to ho_to, fast run minus slow run on the fast run's time base, so the static
* error drops out), and the new winner's node at the crossing in the fast and slow runs against the old
* winner's in the slow run (node_fast_v, node_slow_v, v_win_v). A pair with a window outside its record,
* or a run without its pair, prints nothing.
.control
set ho_phase = 0
if $?handover_names
  set ho_names_left = ( $handover_names )
end
foreach ho_run $handover_runs
  setplot $ho_run
  let ho_max = (ho_a + ho_b + abs(ho_a - ho_b)) / 2
  let ho_deficit = ho_max - ho_out
  let ho_t0 = vecmax(ho_from)
  let ho_t1 = vecmax(ho_cross)
  let ho_t2 = vecmax(ho_to)
  let ho_tx = vecmax(ho_at)
  let ho_d0 = 1e30
  let ho_dpk = 1e30
  let ho_q = 1e30
  let ho_vn = 1e30
  let ho_vo = 1e30
  meas tran ho_d0 avg ho_deficit from=$&ho_t0 to=$&ho_t1
  meas tran ho_dpk max ho_deficit from=$&ho_t1 to=$&ho_t2
  meas tran ho_q integ ho_deficit from=$&ho_t0 to=$&ho_t2
  meas tran ho_vn find ho_vnew at=$&ho_tx
  meas tran ho_vo find ho_vold at=$&ho_tx
  let ho_dip = ho_dpk - ho_d0
  let ho_qs = ho_q / vecmax(ho_scale)
  * a window that the record does not cover keeps the marker 1e30
  if ho_d0 < 1e29 and ho_dpk < 1e29 and ho_q < 1e29 and ho_vn < 1e29 and ho_vo < 1e29 and ho_t2 le vecmax(time) * 1.000001
    set ho_dip_str = $&ho_dip
    set ho_q_str = $&ho_qs
    set ho_vn_str = $&ho_vn
    set ho_vo_str = $&ho_vo
  else
    set ho_dip_str = 1e30
  end

  * fast run first, then the slow run completes the pair
  if $ho_phase = 0
    set ho_fast_dip = $ho_dip_str
    set ho_fast_q = $ho_q_str
    set ho_fast_vn = $ho_vn_str
    let ho_r = vecmax(ho_rate)
    let ho_l = vecmax(ho_level)
    set ho_fast_rate = $&ho_r
    set ho_fast_level = $&ho_l
    set ho_phase = 1
  else
    set ho_name = handover_pc
    if $?handover_names
      set ho_name = $ho_names_left[1]
      shift ho_names_left
    end
    if $ho_fast_dip < 1e29 and $ho_dip_str < 1e29
      let ho_lag = ($ho_fast_dip - $ho_dip_str) * 1e6 / $ho_fast_rate * 1e3
      let ho_pct = 100 * $ho_fast_dip * 1e6 / $ho_fast_level
      let ho_tie = $ho_dip_str * 1e6
      let ho_qh = ($ho_fast_q - $ho_q_str) * 1e12
      echo "handover_ns = $&ho_lag"
      echo "dip_pct = $&ho_pct"
      echo "tie_dip_ua = $&ho_tie"
      echo "$ho_name = $&ho_qh"
      echo "node_fast_v = $ho_fast_vn"
      echo "node_slow_v = $ho_vn_str"
      echo "v_win_v = $ho_vo_str"
    end
    set ho_phase = 0
  end
end
.endc
