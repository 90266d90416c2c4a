* bandwidth.ctl: -3 dB bandwidth in MHz of the transfer bw_h (complex or magnitude, from an ac analysis that
* starts well below the pole): the first frequency where |bw_h| falls through |bw_h| at the first point / sqrt(2).
.control
let bw_mag = mag(bw_h)
let bw_level = bw_mag[0] / sqrt(2)
let bw_f3 = 0
meas ac bw_f3 when bw_mag = bw_level fall = 1
if bw_f3 > 0
  let bw_mhz = bw_f3 / 1e6
  echo "bw_mhz = $&bw_mhz"
end
.endc
