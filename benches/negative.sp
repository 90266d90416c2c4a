* min-mode static error of the core and its standing limiter current in max mode
.include $ROOT/benches/drivers.inc

* out mirror and its load
XOM vdd 0 ina nb pd out kpm_outmirror
CL out 0 1p

* node A standing sink
XSINK ina nb 0 asink

* input currents in uA, ramped by the control block
VC0 c0 0 PWL(0 -20 1 -20)
VC1 c1 0 PWL(0 -20 1 -20)
VC2 c2 0 PWL(0 -20 1 -20)
VC3 c3 0 PWL(0 -20 1 -20)
VC4 c4 0 PWL(0 -20 1 -20)
VC5 c5 0 PWL(0 -20 1 -20)
VC6 c6 0 PWL(0 -20 1 -20)
VC7 c7 0 PWL(0 -20 1 -20)

* limiter sense
* A copy of one M4 and its cascode reads the standing limiter current, because the drawn core's own
* devices have no names to probe. Its gate follows the core's VCM and its drain is held where the
* limiters sit.
BSG sg 0 V = v(xcore.vcm)
XS4 s4 sg vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XS4C s4c 0 s4 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
VS4 s4c 0 0.5

* what the measures read
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(in0) v(in1)
.save i(va0) i(va1) i(va2) i(va3) i(va4) i(va5) i(va6) i(va7) i(vao) i(vs4)

* Newton tolerance
* The error judged is about a thousandth of the input current, as large as the default reltol, and at 1e-3
* a transient step near a tie settles a few nA away from the operating point.
.option reltol=1e-4

.include $ROOT/benches/ramp.ctl
.control
set num_threads=1
set maxerr_figure = neg_err_ua
set maxerr_runs = ( )
set maxerr_ramp = ( )
set maxerr_ramp_figure = neg_ramp_err_ua

* sweep as a slow ramp (benches/ramp.ctl); input 0 is ramped again at half the speed to show the ramp's
* own error, and the held inputs get a flat line with no corners
let ramp_hold = ramp_flat - ramp_is_value[0, 3] * 20

* input 0 runs once more at the end, at half the speed
set run = 0
foreach input 0 1 2 3 4 5 6 7 0
  let run_next = $run + 1
  set run = $&run_next
  foreach other 0 1 2 3 4 5 6 7
    alter vc$other pwl = ramp_hold
  end
  if $run < 9
    alter vc$input pwl = ramp_sweep
    tran $&ramp_step $&ramp_time
  else
    alter vc$input pwl = ramp_slow
    tran $&ramp_slow_step $&ramp_slow_time
  end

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
  let maxerr_keep = abs(v(c$input) + 20) ge 1
  set run_plot = $curplot
  if $run < 9
    set maxerr_runs = ( $maxerr_runs $run_plot )
  end

  * both runs of input 0 on the sweep points, for the ramp's error
  if $input = 0
    linearize maxerr_in0 maxerr_in1 maxerr_in2 maxerr_in3 maxerr_in4 maxerr_in5 maxerr_in6 maxerr_in7 maxerr_out maxerr_keep
    set maxerr_ramp = ( $maxerr_ramp $curplot )
    setplot $run_plot
  end

  * winner node and the highest loser in min mode, input 0 at -10 uA
  if $run = 1
    let points_x = v(c0)
    let points_neg_vwin = v(in0)
    let points_neg_gap_mv = (v(in0) - v(in1)) * 1e3
    set points_plot = $run_plot
    set points_jobs = ( at neg_vwin -10 - at neg_gap_mv -10 - )
  end
end

* limiter current in max mode, input 0 at 2 and 20 uA, the others at zero
foreach other 1 2 3 4 5 6 7
  alter vc$other pwl = ramp_flat
end
dc vc0 2 20 18
let peak_x = v(c0)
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
