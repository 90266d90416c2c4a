* least V_DS - V_dsat in mV over devices and sweep points
* $margin_devices lists the devices, and each one's @DEV[vds] and @DEV[vdsat] must be saved.
* $margin_runs lists pairs of a plot and the name its figure is printed under. The points judged are
* those where the plot's vector margin_judged is 1. A plain line after each figure names the device with
* the least margin. A run that lacks a device's vectors, or judges no point, prints nothing.
.control
set margin_phase = 0
foreach margin_token $margin_runs
  if $margin_phase = 0
    setplot $margin_token
    set margin_phase = 1
  else
    set margin_phase = 0
    let margin_least = 1e30
    let margin_devices_n = 0
    let margin_read = 0
    set margin_where = none
    foreach margin_dev $margin_devices
      let margin_devices_n = margin_devices_n + 1

      * a device without vectors leaves the one-point marker, which no sweep matches
      let margin_d = 0
      let margin_d = abs(@{$margin_dev}[vds]) - abs(@{$margin_dev}[vdsat])
      if length(margin_d) = length(margin_judged) and length(margin_judged) > 1
        let margin_read = margin_read + 1
        let margin_m = vecmin(margin_d + (1 - margin_judged) * 1e3)
        if margin_m < margin_least
          let margin_least = margin_m
          set margin_where = $margin_dev
        end
      end
    end
    if margin_read = margin_devices_n and margin_devices_n > 0 and vecmax(margin_judged) > 0
      let margin_mv = margin_least * 1e3
      echo "$margin_token = $&margin_mv"
      echo "least margin at $margin_where"
    end
  end
end
.endc
