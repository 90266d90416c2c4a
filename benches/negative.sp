* min-mode static error of the core and its standing limiter current in max mode
.include $ROOT/benches/drivers.inc

* out mirror and its load
XOM vdd 0 ina nb pd out kpm_outmirror
CL out 0 1p

* node A standing sink
XSINK ina nb 0 asink

* sweep source
.param sel=0 other=-20
VX vx 0 0

* swept input, the others at the level other
.param e0 = {sel == 0 ? 1 : 0}
BC0 c0 0 V = e0 * v(vx) + (1 - e0) * other
.param e1 = {sel == 1 ? 1 : 0}
BC1 c1 0 V = e1 * v(vx) + (1 - e1) * other
.param e2 = {sel == 2 ? 1 : 0}
BC2 c2 0 V = e2 * v(vx) + (1 - e2) * other
.param e3 = {sel == 3 ? 1 : 0}
BC3 c3 0 V = e3 * v(vx) + (1 - e3) * other
.param e4 = {sel == 4 ? 1 : 0}
BC4 c4 0 V = e4 * v(vx) + (1 - e4) * other
.param e5 = {sel == 5 ? 1 : 0}
BC5 c5 0 V = e5 * v(vx) + (1 - e5) * other
.param e6 = {sel == 6 ? 1 : 0}
BC6 c6 0 V = e6 * v(vx) + (1 - e6) * other
.param e7 = {sel == 7 ? 1 : 0}
BC7 c7 0 V = e7 * v(vx) + (1 - e7) * other

* limiter sense
* A copy of one M4 and its cascode reads the standing limiter current, because the drawn core's own
* devices have no names to probe. Its gate follows the core's VCM and its drain is held where the
* limiters sit.
BSG sg 0 V = v(xcore.vcm)
XS4 s4 sg vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XS4C s4c 0 s4 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
VS4 s4c 0 0.5
.save all

.control
set num_threads=1
set maxerr_figure = neg_err_ua
set maxerr_runs = ( )
let k = 0
while k < 8
  alterparam sel = $&k
  alterparam other = -20
  reset
  dc vx -20 20 0.5

  * core currents, the tie at -FS excluded
  let maxerr_in0 = i(va0)
  let maxerr_in1 = i(va1)
  let maxerr_in2 = i(va2)
  let maxerr_in3 = i(va3)
  let maxerr_in4 = i(va4)
  let maxerr_in5 = i(va5)
  let maxerr_in6 = i(va6)
  let maxerr_in7 = i(va7)
  let maxerr_out = i(vao)
  let maxerr_keep = abs(v(vx) + 20) ge 1
  set maxerr_runs = ( $maxerr_runs $curplot )

  * winner node and the highest loser in min mode, input 0 at -10 uA
  if k = 0
    let points_x = v(vx)
    let points_neg_vwin = v(in0)
    let points_neg_gap_mv = (v(in0) - v(in1)) * 1e3
    set points_plot = $curplot
    set points_jobs = ( at neg_vwin -10 - at neg_gap_mv -10 - )
  end
  let k = k + 1
end

* limiter current in max mode, input 0 at 2 and 20 uA, the others at zero
alterparam sel = 0
alterparam other = 0
reset
dc vx 2 20 18
let peak_x = v(vx)
let m4_ua = i(vs4) * 1e6
set peak_vectors = ( m4_ua )
set peak_from = 2
set peak_to = 20
set peak_figure = m4_standing_ua
set peak_plot = $curplot
.endc
.include $ROOT/benches/measure/maxerr.ctl
.include $ROOT/benches/measure/points.ctl
.include $ROOT/benches/measure/peak.ctl
.end
