* bandwidth_known: benches/measure/bandwidth.ctl on two RC sections, 1 kohm and 1 pF each, buffered apart:
* |H| = 1 / (1 + (f/f0)^2) with f0 = 159.15 MHz, so f3 = f0 sqrt(sqrt(2) - 1) = 102.43 MHz
* expect: bw_mhz = 102.43 +- 0.5%
VIN in 0 DC 0 AC 1
R1 in a 1k
C1 a 0 1p
EBUF b 0 a 0 1
R2 b o 1k
C2 o 0 1p
.control
ac dec 100 100k 10g
let bw_h = v(o)
.endc
.include ../../benches/measure/bandwidth.ctl
.end
