* settle_rc_reversed: as settle_rc with the edges in the other order, 1 -> 0.2 -> 1 V; the first (down) edge
* settles last, 529.8 ns, the up edge after 368.9 ns
* expect: settle_ns = 529.8 +- 1%
VS s 0 PWL(0 1 1u 1 1.001u 0.2 4u 0.2 4.001u 1)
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
