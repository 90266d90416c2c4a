* static max error of the core, each input swept -FS..+FS, others at 10 uA
.include $ROOT/benches/drivers.inc

* out mirror and its load
XOM vdd 0 ina nb pd out kpm_outmirror
CL out 0 1p

* input currents in uA, ramped by the control block
VC0 c0 0 PWL(0 10 1 10)
VC1 c1 0 PWL(0 10 1 10)
VC2 c2 0 PWL(0 10 1 10)
VC3 c3 0 PWL(0 10 1 10)
VC4 c4 0 PWL(0 10 1 10)
VC5 c5 0 PWL(0 10 1 10)
VC6 c6 0 PWL(0 10 1 10)
VC7 c7 0 PWL(0 10 1 10)

* what the measures read
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(in0) v(in1) v(xcore.xc0.d1) v(xcore.dc)
.save i(va0) i(va1) i(va2) i(va3) i(va4) i(va5) i(va6) i(va7) i(vao)

* driver outputs of the winner and one loser, for the margin
* Input 1 stands for every loser because the other six sit at the same point.
.save @m.xd0.xpo.msky130_fd_pr__pfet_01v8[vds] @m.xd0.xpo.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xd0.xno1.msky130_fd_pr__nfet_01v8[vds] @m.xd0.xno1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xd0.xno2.msky130_fd_pr__nfet_01v8[vds] @m.xd0.xno2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xd1.xpo.msky130_fd_pr__pfet_01v8[vds] @m.xd1.xpo.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xd1.xno1.msky130_fd_pr__nfet_01v8[vds] @m.xd1.xno1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xd1.xno2.msky130_fd_pr__nfet_01v8[vds] @m.xd1.xno2.msky130_fd_pr__nfet_01v8[vdsat]

* Newton tolerance
* The error judged is about a thousandth of the input current, as large as the default reltol, and at 1e-3
* a transient step near a tie settles a few nA away from the operating point.
.option reltol=1e-4

.include $ROOT/benches/ramp.ctl
.control
set num_threads=1
set margin_devices = ( m.xd0.xpo.msky130_fd_pr__pfet_01v8 m.xd0.xno1.msky130_fd_pr__nfet_01v8 m.xd0.xno2.msky130_fd_pr__nfet_01v8 )
set margin_devices = ( $margin_devices m.xd1.xpo.msky130_fd_pr__pfet_01v8 m.xd1.xno1.msky130_fd_pr__nfet_01v8 m.xd1.xno2.msky130_fd_pr__nfet_01v8 )
set maxerr_runs = ( )
set maxerr_ramp = ( )
set maxerr_ramp_figure = ramp_err_ua

* sweep as a slow ramp (benches/ramp.ctl); input 0 is ramped again at half the speed to show the ramp's
* own error, and the held inputs get a flat line with no corners
let ramp_hold = ramp_flat + ramp_is_value[0, 3] * 10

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

  * core currents, +-1 uA around the tie excluded
  let maxerr_in0 = i(va0)
  let maxerr_in1 = i(va1)
  let maxerr_in2 = i(va2)
  let maxerr_in3 = i(va3)
  let maxerr_in4 = i(va4)
  let maxerr_in5 = i(va5)
  let maxerr_in6 = i(va6)
  let maxerr_in7 = i(va7)
  let maxerr_out = i(vao)
  let maxerr_keep = abs(v(c$input) - 10) ge 1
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

  if $run = 1
    * node readings and drivers, input 0 at +FS
    let points_x = v(c0)
    let points_v_win = v(in0)
    let points_v_clamp = v(in1)
    let points_dvds_m1_mc_mv = (v(xcore.xc0.d1) - v(xcore.dc)) * 1e3
    set points_plot = $run_plot
    set points_jobs = ( at v_win 20 - at v_clamp 20 - at dvds_m1_mc_mv 20 - )
    let margin_judged = v(c0) ge 19.99
    set margin_runs = ( $run_plot drv_margin_mv )
  end
end
.endc
.include $ROOT/benches/measure/maxerr.ctl
.include $ROOT/benches/measure/margin.ctl
.include $ROOT/benches/measure/points.ctl
.end
