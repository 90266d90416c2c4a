* output lag at a change of winner
* $handover_runs lists plots in pairs, a ramp at tone speed and then the same ramp much slower. Each plot
* holds the two crossing inputs' currents ho_a and ho_b and the output current ho_out, in amperes. Its
* scalars are the window bounds ho_from, ho_cross and ho_to (steady before the crossing, then around it),
* each input's slope ho_rate (uA/us) and the crossing level ho_level (uA).
* The dip is the largest rise of max(a, b) - out over its steady value. Each pair prints handover_ns (the
* fast dip's excess over the slow dip, divided by the slope), dip_pct (the fast dip over the level) and
* tie_dip_ua (the slow dip, the static part of the tie). A pair with a window outside its record, or a
* run without its pair, prints nothing.
.control
set ho_phase = 0
foreach ho_run $handover_runs
  setplot $ho_run
  let ho_max = (ho_a + ho_b + abs(ho_a - ho_b)) / 2
  let ho_deficit = ho_max - ho_out
  let ho_t0 = vecmax(ho_from)
  let ho_t1 = vecmax(ho_cross)
  let ho_t2 = vecmax(ho_to)
  let ho_d0 = 1e30
  let ho_dpk = 1e30
  meas tran ho_d0 avg ho_deficit from=$&ho_t0 to=$&ho_t1
  meas tran ho_dpk max ho_deficit from=$&ho_t1 to=$&ho_t2
  let ho_dip = ho_dpk - ho_d0
  * a window that the record does not cover keeps the marker 1e30
  if ho_d0 < 1e29 and ho_dpk < 1e29 and ho_t2 le vecmax(time) * 1.000001
    set ho_dip_str = $&ho_dip
  else
    set ho_dip_str = 1e30
  end

  * fast run first, then the slow run completes the pair
  if $ho_phase = 0
    set ho_fast_dip = $ho_dip_str
    let ho_r = vecmax(ho_rate)
    let ho_l = vecmax(ho_level)
    set ho_fast_rate = $&ho_r
    set ho_fast_level = $&ho_l
    set ho_phase = 1
  else
    if $ho_fast_dip < 1e29 and $ho_dip_str < 1e29
      let ho_lag = ($ho_fast_dip - $ho_dip_str) * 1e6 / $ho_fast_rate * 1e3
      let ho_pct = 100 * $ho_fast_dip * 1e6 / $ho_fast_level
      let ho_tie = $ho_dip_str * 1e6
      echo "handover_ns = $&ho_lag"
      echo "dip_pct = $&ho_pct"
      echo "tie_dip_ua = $&ho_tie"
    end
    set ho_phase = 0
  end
end
.endc
