* offset of each core input at zero tone, outputs held at v_win(10 uA) = 1.19 V
.include $ROOT/ip/kokphasemax.spice
.param cm=1.4

* supply, bias and the blocks up to the combiner
VDD vdd 0 {vdd}
IREF vdd nb 10u
VPD pd 0 0
XB vdd 0 nb pd pb nc pc vc1 vb1 kpm_bias
XGMI vdd 0 vip vin nb pb nc pc pd gnpi gnmi gppi gpmi kpm_gm
XGMQ vdd 0 vqp vqn nb pb nc pc pd gnpq gnmq gppq gpmq kpm_gm
XCOMB vdd 0 gnpi gnmi gppi gpmi gnpq gnmq gppq gpmq nc pb pd o0 o1 o2 o3 o4 o5 o6 o7 kpm_combiner

* I/Q pins at the common mode through 1 kohm
VCM scm 0 {cm}
RIP scm vip 1k
RIN scm vin 1k
RQP scm vqp 1k
RQN scm vqn 1k

* held outputs, offset positive into the core
VO0 o0 0 1.19
VO1 o1 0 1.19
VO2 o2 0 1.19
VO3 o3 0 1.19
VO4 o4 0 1.19
VO5 o5 0 1.19
VO6 o6 0 1.19
VO7 o7 0 1.19

* standing-current copy
* Each output is read against this copy of the combiner's standing source to keep the designed 1 uA
* out of the offset.
XSTAND ostand pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VSTAND ostand 0 1.19

.control
set num_threads=1
op

* offsets without the standing current
let off_i = vector(8)
let off_i[0] = i(vo0) - i(vstand)
let off_i[1] = i(vo1) - i(vstand)
let off_i[2] = i(vo2) - i(vstand)
let off_i[3] = i(vo3) - i(vstand)
let off_i[4] = i(vo4) - i(vstand)
let off_i[5] = i(vo5) - i(vstand)
let off_i[6] = i(vo6) - i(vstand)
let off_i[7] = i(vo7) - i(vstand)
.endc
.include $ROOT/benches/measure/offsets.ctl
.end
