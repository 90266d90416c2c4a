* envelope linearity from a record of amplitude steps
* The bench gives lin_sig, lin_amp (step amplitudes in uA, lin_amp[0] = 0 for the pedestal and one step
* at 10) and lin_start (each step's window start). Each step's mean is taken over one tone period (10 us)
* and again 5 us later. With the pedestal subtracted and the gain normalised at 10 uA, the worst |error|
* in dB is printed over 2..20 uA as lin_err_db and over all steps as lin30_err_db. The largest change of
* an error over 2..20 uA between the two windows is printed as lin_shift_db. Without a 10 uA step, with
* a step at or below the pedestal, or with a record that ends before the last window, nothing is printed.
.control
let lin_n = length(lin_amp)
let lin_record = vecmax(time)
let lin_mean = vector(lin_n)
let lin_meanshift = vector(lin_n)
let lin_i = 0
let lin_ref = -1
while lin_i < lin_n
  let lin_t1 = lin_start[lin_i]
  let lin_t2 = lin_t1 + 10e-6
  let lin_t3 = lin_t1 + 5e-6
  let lin_t4 = lin_t2 + 5e-6
  * a window past the record keeps the marker
  let lin_m = 1e30
  let lin_ms = 1e30
  meas tran lin_m avg lin_sig from=$&lin_t1 to=$&lin_t2
  meas tran lin_ms avg lin_sig from=$&lin_t3 to=$&lin_t4
  let lin_mean[lin_i] = lin_m
  let lin_meanshift[lin_i] = lin_ms
  if lin_amp[lin_i] = 10
    let lin_ref = lin_i
  end
  let lin_i = lin_i + 1
end

* meas truncates a window at the end of the record, so a short record must measure nothing
let lin_ok = 1
if vecmax(lin_mean) > 1e29 or vecmax(lin_meanshift) > 1e29 or vecmax(lin_start) + 15e-6 > lin_record * 1.000001
  let lin_ok = 0
end
let lin_e20 = 0
let lin_e30 = 0
let lin_eshift = 0
if lin_ref < 0
  let lin_ok = 0
  let lin_ref = 0
end

* gain of each step, pedestal subtracted, normalised at 10 uA
let lin_g = (lin_mean[lin_ref] - lin_mean[0]) / 10
let lin_gs = (lin_meanshift[lin_ref] - lin_meanshift[0]) / 10
let lin_i = 1
while lin_i < lin_n
  let lin_d = lin_mean[lin_i] - lin_mean[0]
  let lin_ds = lin_meanshift[lin_i] - lin_meanshift[0]
  if lin_d > 0 and lin_ds > 0 and lin_g > 0 and lin_gs > 0
    let lin_e = 20 * log10(lin_d / lin_amp[lin_i] / lin_g)
    let lin_es = 20 * log10(lin_ds / lin_amp[lin_i] / lin_gs)
    if abs(lin_e) > lin_e30
      let lin_e30 = abs(lin_e)
    end
    if lin_amp[lin_i] > 1.9 and abs(lin_e) > lin_e20
      let lin_e20 = abs(lin_e)
    end
    if lin_amp[lin_i] > 1.9 and abs(lin_e - lin_es) > lin_eshift
      let lin_eshift = abs(lin_e - lin_es)
    end
  else
    let lin_ok = 0
  end
  let lin_i = lin_i + 1
end
if lin_ok = 1
  echo "lin_err_db = $&lin_e20"
  echo "lin30_err_db = $&lin_e30"
  echo "lin_shift_db = $&lin_eshift"
end
.endc
