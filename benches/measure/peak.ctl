* largest magnitude of a set of vectors within a window
* The vectors named in $peak_vectors and peak_x live in the plot $peak_plot (the current plot when unset),
* and a bench scales them to the printed unit. The largest magnitude any of them reaches while peak_x lies
* from $peak_from to $peak_to is printed as $peak_figure. A missing or short vector, or a window with no
* point in it, prints nothing.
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
