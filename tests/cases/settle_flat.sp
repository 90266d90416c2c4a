* settle_flat: a signal that never leaves its band after the edge (no step reached the output); the
* measure must not print a figure
* expect: fail settle_ns
VS o 0 0.5
R1 o 0 1k
.control
tran 1n 4u 0 1n
let settle_sig = v(o)
set settle_edges = ( 1u )
set settle_level = 3u
set settle_name = settle_ns
.endc
.include ../../benches/measure/settle.ctl
.end
