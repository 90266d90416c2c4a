* power_known: benches/measure/power.ctl on 1.8 V across 1.8 kohm for the first 5 us and 900 ohm after:
* 1.8 mW, then 3.6 mW; the window 2.5..7.5 us averages 2.7 mW
* expect: power_mw = 2.7 +- 0.01
VDD vdd 0 1.8
R1 vdd 0 1.8k
R2 vdd s 1.8k
VSW s 0 PWL(0 1.8 5u 1.8 5.001u 0)
.control
tran 1n 10u 0 1n
let power_v = v(vdd)
let power_i = vdd#branch
set power_from = 2.5u
set power_to = 7.5u
.endc
.include ../../benches/measure/power.ctl
.end
