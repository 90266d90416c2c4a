* -3 dB bandwidth in MHz of the transfer bw_h
* bw_h comes from an ac analysis that starts well below the pole, complex or as a magnitude. The figure is
* the first frequency where |bw_h| falls through its first point's value over sqrt(2), linear between
* samples. It is printed as bw_mhz, or as $bw_figure when a bench sets one, and not at all without a
* crossing.
.control
if $?bw_figure = 0
  set bw_figure = bw_mhz
end
let bw_mag = mag(bw_h)
let bw_f = real(frequency)
let bw_level = bw_mag[0] / sqrt(2)
let bw_n = length(bw_mag)
let bw_f3 = 0
let bw_i = 1
while bw_i lt bw_n and bw_f3 eq 0
  if bw_mag[bw_i] le bw_level and bw_mag[bw_i - 1] gt bw_level
    let bw_t = (bw_mag[bw_i - 1] - bw_level) / (bw_mag[bw_i - 1] - bw_mag[bw_i])
    let bw_f3 = bw_f[bw_i - 1] + bw_t * (bw_f[bw_i] - bw_f[bw_i - 1])
  end
  let bw_i = bw_i + 1
end
if bw_f3 gt 0
  let bw_mhz = bw_f3 / 1e6
  echo "$bw_figure = $&bw_mhz"
end
.endc
