* offset figures of the eight core inputs, in uA
* off_i holds the offsets in amperes, input k at index k (axes at even k, diagonals at odd k). Printed are
* off_max_ua (the largest |offset|) and off_family_ua (the difference of the two families' means). From the
* split o_k = c + a cos(k 45 deg) + b sin(k 45 deg) + e_k come off_d_ua = sqrt(a^2 + b^2), off_e_ua (the
* rms of e_k) and off_spread_ua = max - mean. A vector of another length prints nothing.
.control
if length(off_i) = 8
  let off_max_ua = vecmax(abs(off_i)) * 1e6
  let off_axes = (off_i[0] + off_i[2] + off_i[4] + off_i[6]) / 4
  let off_diagonals = (off_i[1] + off_i[3] + off_i[5] + off_i[7]) / 4
  let off_family_ua = abs(off_axes - off_diagonals) * 1e6

  * least-squares split, the terms orthogonal over eight equal steps
  let off_phase = vector(8) * pi / 4
  let off_c = mean(off_i)
  let off_a = mean(off_i * cos(off_phase)) * 2
  let off_b = mean(off_i * sin(off_phase)) * 2
  let off_e = off_i - off_c - off_a * cos(off_phase) - off_b * sin(off_phase)
  let off_d_ua = sqrt(off_a ^ 2 + off_b ^ 2) * 1e6
  let off_e_ua = sqrt(mean(off_e ^ 2)) * 1e6
  let off_spread_ua = (vecmax(off_i) - off_c) * 1e6

  echo "off_max_ua = $&off_max_ua"
  echo "off_family_ua = $&off_family_ua"
  echo "off_d_ua = $&off_d_ua"
  echo "off_e_ua = $&off_e_ua"
  echo "off_spread_ua = $&off_spread_ua"
end
.endc
