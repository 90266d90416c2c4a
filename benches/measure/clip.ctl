* gain at 25 uA over gain at 10 uA, in dB
* clip_sig comes from a DC sweep of the drive in uA that covers 0, 10 and 25, and each gain is taken from
* the zero point. It is printed as comp_db, and not at all when a point is missing or a gain is not
* positive.
.control
let clip_m0 = 1e30
let clip_m10 = 1e30
let clip_m25 = 1e30
meas dc clip_m0 find clip_sig at=0
meas dc clip_m10 find clip_sig at=10
meas dc clip_m25 find clip_sig at=25
if clip_m0 < 1e29 and clip_m10 < 1e29 and clip_m25 < 1e29
  let clip_g10 = (clip_m10 - clip_m0) / 10
  let clip_g25 = (clip_m25 - clip_m0) / 25
  if clip_g10 > 0 and clip_g25 > 0
    let comp_db = 20 * log10(clip_g25 / clip_g10)
    echo "comp_db = $&comp_db"
  end
end
.endc
