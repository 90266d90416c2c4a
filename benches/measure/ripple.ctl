* envelope ripple in %, peak-to-peak over the pedestal-subtracted mean
* The bench gives the vector ripple_sig, a pedestal window at zero amplitude ($ripple_ped_from to
* $ripple_ped_to) and a window of whole ripple periods ($ripple_window_from to $ripple_window_to).
* It is printed as ripple_pct, and not at all when the record ends before the window or the mean or the
* swing is not positive.
.control
meas tran ripple_ped avg ripple_sig from=$ripple_ped_from to=$ripple_ped_to
meas tran ripple_mean avg ripple_sig from=$ripple_window_from to=$ripple_window_to
meas tran ripple_max max ripple_sig from=$ripple_window_from to=$ripple_window_to
meas tran ripple_min min ripple_sig from=$ripple_window_from to=$ripple_window_to
let ripple_sig_mean = ripple_mean - ripple_ped

* meas truncates a window at the end of the record, so a record too short measures nothing
let ripple_end = $ripple_window_to
if ripple_sig_mean > 0 and ripple_max > ripple_min and ripple_end le vecmax(time) * 1.000001
  let ripple_pct = 100 * (ripple_max - ripple_min) / ripple_sig_mean
  echo "ripple_pct = $&ripple_pct"
end
.endc
