* rise of the pedestal-subtracted mean from the 5 uA step to the 20 uA step, in dB
* The bench gives the vector track_sig and three windows of whole tone periods at amplitude 0, 5 and
* 20 uA, from $track_window0_from to $track_window0_to and likewise for track_window5 and track_window20.
* It is printed as track_db, and not at all when the record ends before the last window or a step's mean
* is not above the pedestal.
.control
meas tran track_m0 avg track_sig from=$track_window0_from to=$track_window0_to
meas tran track_m5 avg track_sig from=$track_window5_from to=$track_window5_to
meas tran track_m20 avg track_sig from=$track_window20_from to=$track_window20_to
let track_d5 = track_m5 - track_m0
let track_d20 = track_m20 - track_m0

* meas truncates a window at the end of the record, so a record too short measures nothing
let track_end = $track_window20_to
if track_d5 > 0 and track_d20 > 0 and track_end le vecmax(time) * 1.000001
  let track_db = 20 * log10(track_d20 / track_d5)
  echo "track_db = $&track_db"
end
.endc
