* bandwidth_named: benches/measure/bandwidth.ctl on one RC section, 1 kohm and 1 pF (f3 = 159.15 MHz), with the
* figure named through $bw_figure; the default name must then not be printed
* expect: pole_mhz = 159.15 +- 0.5%
* expect: fail bw_mhz
VIN in 0 DC 0 AC 1
R1 in o 1k
C1 o 0 1p
.control
ac dec 100 100k 10g
let bw_h = v(o)
set bw_figure = pole_mhz
.endc
.include ../../benches/measure/bandwidth.ctl
.end
