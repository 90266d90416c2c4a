* settling time in ns to 2% of final, worst over the edges
* The bench gives the vector settle_sig, $settle_edges (a list of edge times) and $settle_level (the time
* from each edge to the end of its level). The final value is the level's mean over its last 0.5 us, and
* the settling time is the last time settle_sig lies outside 2% of it. The worst edge is printed as
* $settle_name. If any level never leaves its band, has no signal or runs past the record, nothing is
* printed.
.control
let settle_record = vecmax(time)
let settle_worst = 0
let settle_count = 0
let settle_n = 0
foreach settle_e $settle_edges
  let settle_n = settle_n + 1
  let settle_t0 = $settle_e
  let settle_tb = settle_t0 + $settle_level
  let settle_ta = settle_tb - 0.5e-6
  let settle_final = 0
  meas tran settle_final avg settle_sig from=$&settle_ta to=$&settle_tb
  let settle_band = abs(0.02 * settle_final)
  let settle_out = (abs(settle_sig - settle_final) gt settle_band) * (time gt settle_t0) * (time lt settle_tb)
  let settle_t = vecmax(settle_out * time) - settle_t0
  if settle_t > 0 and settle_band > 0 and settle_tb le settle_record * 1.000001
    let settle_count = settle_count + 1
    if settle_t > settle_worst
      let settle_worst = settle_t
    end
  end
end
if settle_count = settle_n and settle_n > 0
  let settle_ns = settle_worst * 1e9
  echo "$settle_name = $&settle_ns"
end
.endc
