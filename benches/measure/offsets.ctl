* offsets.ctl: from the eight core-input offsets in the vector off_i (amperes, input k at index k; axes at
* even k, diagonals at odd k), prints the largest |offset| and the difference of the two families' means, in uA.
.control
if length(off_i) = 8
  let off_max_ua = vecmax(abs(off_i)) * 1e6
  let off_axes = (off_i[0] + off_i[2] + off_i[4] + off_i[6]) / 4
  let off_diagonals = (off_i[1] + off_i[3] + off_i[5] + off_i[7]) / 4
  let off_family_ua = abs(off_axes - off_diagonals) * 1e6
  echo "off_max_ua = $&off_max_ua"
  echo "off_family_ua = $&off_family_ua"
end
.endc
