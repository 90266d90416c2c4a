* figures read off swept curves
* In the plot $points_plot (the current plot when unset), points_x is the sweep, rising at every step, and
* points_NAME is the curve of figure NAME. $points_jobs lists jobs of four words, KIND NAME A B:
*   at NAME A -       the curve where points_x = A
*   slope NAME A B    the curve's mean slope from points_x = A to points_x = B
*   comp NAME F H     compression in dB at full scale F, where the slope s from -H to H sets the drive F/s
*                     and the worse of 20 log10(F / curve) at +F/s and 20 log10(F / -curve) at -F/s is printed
* Each figure is printed as NAME, linear between samples. A point outside the sweep, a missing or short
* vector, a sweep that does not rise, a zero slope, or a comp curve without a positive and a negative side
* prints nothing. An unknown KIND prints a warning line instead.
.control
if $?points_plot = 0
  set points_plot = $curplot
end
setplot $points_plot
let points_word = 0
foreach points_token $points_jobs
  if points_word eq 0
    set points_kind = $points_token
  end
  if points_word eq 1
    set points_name = $points_token
  end
  if points_word eq 2
    set points_a = $points_token
  end
  if points_word eq 3
    set points_b = $points_token
  end
  let points_word = points_word + 1
  if points_word eq 4
    let points_word = 0

    * the job's curve, then one or two passes of two probe points
    strcmp points_is_at $points_kind at
    strcmp points_is_slope $points_kind slope
    strcmp points_is_comp $points_kind comp
    let points_y = 0
    let points_y = points_{$points_name}
    let points_n = length(points_x)
    let points_ok = (length(points_y) eq points_n) and (points_n gt 2)
    if points_ok
      let points_ok = vecmin(points_x[1, points_n - 1] - points_x[0, points_n - 2]) gt 0
    end
    let points_span = points_x[points_n - 1] - points_x[0]
    if $points_is_at = 0
      let points_p1 = $points_a
      let points_p2 = $points_a
    end
    if $points_is_slope = 0
      let points_p1 = $points_a
      let points_p2 = $points_b
    end
    if $points_is_comp = 0
      let points_p1 = -($points_b)
      let points_p2 = $points_b
    end
    if $points_is_at ne 0 and $points_is_slope ne 0 and $points_is_comp ne 0
      let points_ok = 0
      echo "points.ctl: unknown kind $points_kind"
    end
    let points_pass = 1
    while points_ok and points_pass lt 3
      foreach points_k 1 2
        if $points_k = 1
          let points_at = points_p1
        else
          let points_at = points_p2
        end
        * a point within a millionth of the span past an end is that end
        let points_lo = points_x[0]
        let points_hi = points_x[points_n - 1]
        if points_at lt points_lo and points_lo - points_at le 1e-6 * points_span
          let points_at = points_lo
        end
        if points_at gt points_hi and points_at - points_hi le 1e-6 * points_span
          let points_at = points_hi
        end
        if points_at lt points_lo or points_at gt points_hi
          let points_ok = 0
        else
          let points_i = mean(points_x le points_at) * points_n - 1
          if points_i gt points_n - 2
            let points_i = points_n - 2
          end
          let points_t = (points_at - points_x[points_i]) / (points_x[points_i + 1] - points_x[points_i])
          let points_v = points_y[points_i] + points_t * (points_y[points_i + 1] - points_y[points_i])
          if $points_k = 1
            let points_v1 = points_v
          else
            let points_v2 = points_v
          end
        end
      end
      let points_pass = points_pass + 1
      if points_ok and $points_is_comp = 0 and points_pass eq 2
        * comp's second pass probes +-F/s
        let points_s = (points_v2 - points_v1) / (points_p2 - points_p1)
        if points_s gt 0
          let points_p1 = -($points_a) / points_s
          let points_p2 = $points_a / points_s
        else
          let points_ok = 0
        end
      else
        let points_pass = 3
      end
    end
    if points_ok
      let points_ok = 0
      if $points_is_at = 0
        let points_fig = points_v1
        let points_ok = 1
      end
      if $points_is_slope = 0
        let points_ok = points_p2 ne points_p1
        if points_ok
          let points_fig = (points_v2 - points_v1) / (points_p2 - points_p1)
        end
      end
      if $points_is_comp = 0
        if points_v2 gt 0 and points_v1 lt 0
          let points_pos = 20 * log10($points_a / points_v2)
          let points_neg = 20 * log10($points_a / (-points_v1))
          let points_fig = points_pos
          if points_neg gt points_pos
            let points_fig = points_neg
          end
          let points_ok = 1
        end
      end
    end
    if points_ok
      echo "$points_name = $&points_fig"
    end
  end
end
.endc
