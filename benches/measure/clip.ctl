* clip.ctl: gain at 25 uA over gain at 10 uA, in dB, from clip_sig in a DC sweep of the drive that covers 0,
* 10 and 25 uA (sweep variable in uA); each gain is taken from the zero-drive point.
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
