* static max error, the worst |i_out - max(i_0..i_7)| in uA
* Each plot in $maxerr_runs holds the input currents maxerr_in0..maxerr_in7 and the output current
* maxerr_out in amperes, and maxerr_keep (1 at a judged point, 0 around a tie). The worst over every
* judged point of every run is printed as max_err_ua, or as $maxerr_figure when a bench sets one. If any
* run lacks one of these vectors or judges no point, nothing is printed.
* A bench that sweeps by a transient ramp may also name in $maxerr_ramp two plots of one input's sweep on the
* same points, the second ramped at half the speed. The ramp's own share of the error grows with its speed,
* so twice the largest change of i_out - max between the two, over the judged points, is printed in uA as
* $maxerr_ramp_figure. Nothing is printed if the two differ in length or judge no point.
.control
if $?maxerr_figure = 0
  set maxerr_figure = max_err_ua
end
if $?maxerr_ramp = 0
  set maxerr_ramp = ( )
end
set maxerr_worst = 0
set maxerr_count = 0
set maxerr_total = 0
foreach maxerr_run $maxerr_runs $maxerr_ramp
  setplot $maxerr_run

  * max of eight as a tree of two-input maxima, (a + b + |a - b|) / 2
  let maxerr_01 = (maxerr_in0 + maxerr_in1 + abs(maxerr_in0 - maxerr_in1)) / 2
  let maxerr_23 = (maxerr_in2 + maxerr_in3 + abs(maxerr_in2 - maxerr_in3)) / 2
  let maxerr_45 = (maxerr_in4 + maxerr_in5 + abs(maxerr_in4 - maxerr_in5)) / 2
  let maxerr_67 = (maxerr_in6 + maxerr_in7 + abs(maxerr_in6 - maxerr_in7)) / 2
  let maxerr_a = (maxerr_01 + maxerr_23 + abs(maxerr_01 - maxerr_23)) / 2
  let maxerr_b = (maxerr_45 + maxerr_67 + abs(maxerr_45 - maxerr_67)) / 2
  let maxerr_max = (maxerr_a + maxerr_b + abs(maxerr_a - maxerr_b)) / 2
  let maxerr_error = maxerr_out - maxerr_max
end

foreach maxerr_run $maxerr_runs
  setplot $maxerr_run
  let maxerr_n = $maxerr_total + 1
  set maxerr_total = $&maxerr_n
  let maxerr_e = vecmax(abs(maxerr_error) * maxerr_keep)
  let maxerr_judged = vecmax(maxerr_keep)
  let maxerr_w = $maxerr_worst
  if maxerr_judged > 0 and length(maxerr_out) = length(maxerr_in7)
    let maxerr_c = $maxerr_count + 1
    set maxerr_count = $&maxerr_c
    if maxerr_e > maxerr_w
      set maxerr_worst = $&maxerr_e
    end
  end
end
let maxerr_all = $maxerr_count - $maxerr_total
let maxerr_ua = $maxerr_worst * 1e6
if maxerr_all = 0 and $maxerr_total > 0
  echo "$maxerr_figure = $&maxerr_ua"
end

* the ramp's share, from the two speeds
if $#maxerr_ramp = 2 and $?maxerr_ramp_figure
  set maxerr_fast = $maxerr_ramp[1]
  setplot $maxerr_ramp[2]
  let maxerr_fast_error = {$maxerr_fast}.maxerr_error
  if length(maxerr_fast_error) = length(maxerr_error) and vecmax(maxerr_keep) > 0
    let maxerr_ramp_ua = 2 * vecmax(abs(maxerr_fast_error - maxerr_error) * maxerr_keep) * 1e6
    echo "$maxerr_ramp_figure = $&maxerr_ramp_ua"
  end
end
.endc
