* mean supply power in mW
* Power is taken from the supply's voltage power_v and its branch current power_i, which is negative while
* the source delivers, over $power_from to $power_to. It is printed as power_mw, and not at all when the
* window runs past the record.
.control
let power_p = -power_v * power_i
meas tran power_avg avg power_p from=$power_from to=$power_to
let power_end = $power_to
if power_end le vecmax(time) * 1.000001
  let power_mw = power_avg * 1e3
  echo "power_mw = $&power_mw"
end
.endc
