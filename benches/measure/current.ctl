* mean supply current in uA beyond a reference
* The bench gives the supply's branch current current_i (negative while the source delivers), the window
* $current_from to $current_to, the reference current $current_less in uA that the same supply feeds
* outside the IP, and the figure's name $current_figure. The mean current delivered over the window less
* the reference is printed in uA, and not at all when the window runs past the record.
.control
let current_mean = 1e30
meas tran current_mean avg current_i from=$current_from to=$current_to
let current_end = $current_to
if current_mean < 1e29 and current_end le vecmax(time) * 1.000001
  let current_ua = -current_mean * 1e6 - $current_less
  echo "$current_figure = $&current_ua"
end
.endc
