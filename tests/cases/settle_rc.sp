* settle_rc: benches/measure/settle.ctl on a 100 ns RC driven 0.2 -> 1 -> 0.2 V; the down edge settles
* last, after tau ln(0.8 / 0.004) = 529.8 ns (the up edge: tau ln(0.8 / 0.02) = 368.9 ns)
* expect: settle_ns = 529.8 +- 1%
VS s 0 PWL(0 0.2 1u 0.2 1.001u 1 4u 1 4.001u 0.2)
R1 s o 1k
C1 o 0 100p
.control
tran 1n 7u 0 1n
let settle_sig = v(o)
set settle_edges = ( 1u 4u )
set settle_level = 3u
set settle_name = settle_ns
.endc
.include ../../benches/measure/settle.ctl
.end
