* peak.ctl: the largest magnitude that any of the vectors in $peak_vectors reaches while the vector peak_x
* lies from $peak_from to $peak_to, printed under the name in $peak_figure. The vectors and peak_x live in
* the plot $peak_plot (the current plot when unset); a bench scales them to the printed unit. A missing or
* short vector, or a window with no point in it, prints nothing.
.control
if $?peak_plot = 0
  set peak_plot = $curplot
end
setplot $peak_plot
let peak_in = (peak_x ge $peak_from) and (peak_x le $peak_to)
let peak_ok = vecmax(peak_in) gt 0
let peak_worst = 0
foreach peak_name $peak_vectors
  let peak_y = 0
  let peak_y = {$peak_name}
  if length(peak_y) eq length(peak_x)
    let peak_m = vecmax(abs(peak_y) * peak_in)
    if peak_m gt peak_worst
      let peak_worst = peak_m
    end
  else
    let peak_ok = 0
  end
end
if peak_ok
  echo "$peak_figure = $&peak_worst"
end
.endc
