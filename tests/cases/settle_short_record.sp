* settle_short_record: the level after the edge runs 1 us past the end of the record; the measure must not
* print a figure
* expect: fail settle_ns
VS s 0 PWL(0 0.2 1u 0.2 1.001u 1)
R1 s o 1k
C1 o 0 100p
.control
tran 1n 4u 0 1n
let settle_sig = v(o)
set settle_edges = ( 1u )
set settle_level = 4u
set settle_name = settle_ns
.endc
.include ../../benches/measure/settle.ctl
.end
