* bandwidth_no_pole: a flat transfer has no -3 dB point in the sweep; the measure must not print a figure
* expect: fail bw_mhz
VIN in 0 DC 0 AC 1
R1 in o 1k
R2 o 0 1k
.control
ac dec 20 100k 1g
let bw_h = v(o)
.endc
.include ../../benches/measure/bandwidth.ctl
.end
