* settle_no_signal: the bench forgot settle_sig; the measure must not print a figure
* expect: fail settle_ns
VS s 0 PWL(0 0.2 1u 0.2 1.001u 1)
R1 s o 1k
C1 o 0 100p
.control
tran 1n 4u 0 1n
set settle_edges = ( 1u )
set settle_level = 3u
set settle_name = settle_ns
.endc
.include ../../benches/measure/settle.ctl
.end
