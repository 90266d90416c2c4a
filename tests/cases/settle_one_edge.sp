* settle_one_edge: one rising edge 0 -> 0.5 V into 200 ns, as the startup bench uses it: tau ln(50) = 782.4 ns
* expect: wake_ns = 782.4 +- 1%
VS s 0 PWL(0 0 1u 0 1.001u 0.5)
R1 s o 2k
C1 o 0 100p
.control
tran 1n 8u 0 1n
let settle_sig = v(o)
set settle_edges = ( 1u )
set settle_level = 7u
set settle_name = wake_ns
.endc
.include ../../benches/measure/settle.ctl
.end
