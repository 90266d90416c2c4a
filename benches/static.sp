* static max error of the core, each input swept -FS..+FS, others at 10 uA
.include $ROOT/benches/drivers.inc

* out mirror and its load
XOM vdd 0 ina nb pd out kpm_outmirror
CL out 0 1p

* sweep source
.param sel=0
VX vx 0 0

* swept input, the others at 10 uA
.param e0 = {sel == 0 ? 1 : 0}
BC0 c0 0 V = e0 * v(vx) + (1 - e0) * 10
.param e1 = {sel == 1 ? 1 : 0}
BC1 c1 0 V = e1 * v(vx) + (1 - e1) * 10
.param e2 = {sel == 2 ? 1 : 0}
BC2 c2 0 V = e2 * v(vx) + (1 - e2) * 10
.param e3 = {sel == 3 ? 1 : 0}
BC3 c3 0 V = e3 * v(vx) + (1 - e3) * 10
.param e4 = {sel == 4 ? 1 : 0}
BC4 c4 0 V = e4 * v(vx) + (1 - e4) * 10
.param e5 = {sel == 5 ? 1 : 0}
BC5 c5 0 V = e5 * v(vx) + (1 - e5) * 10
.param e6 = {sel == 6 ? 1 : 0}
BC6 c6 0 V = e6 * v(vx) + (1 - e6) * 10
.param e7 = {sel == 7 ? 1 : 0}
BC7 c7 0 V = e7 * v(vx) + (1 - e7) * 10

* driver outputs of the winner and one loser, for the margin
* Input 1 stands for every loser because the other six sit at the same point.
.save all
.save @m.xd0.xpo.msky130_fd_pr__pfet_01v8[vds] @m.xd0.xpo.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xd0.xno1.msky130_fd_pr__nfet_01v8[vds] @m.xd0.xno1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xd0.xno2.msky130_fd_pr__nfet_01v8[vds] @m.xd0.xno2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xd1.xpo.msky130_fd_pr__pfet_01v8[vds] @m.xd1.xpo.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xd1.xno1.msky130_fd_pr__nfet_01v8[vds] @m.xd1.xno1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xd1.xno2.msky130_fd_pr__nfet_01v8[vds] @m.xd1.xno2.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
set margin_devices = ( m.xd0.xpo.msky130_fd_pr__pfet_01v8 m.xd0.xno1.msky130_fd_pr__nfet_01v8 m.xd0.xno2.msky130_fd_pr__nfet_01v8 )
set margin_devices = ( $margin_devices m.xd1.xpo.msky130_fd_pr__pfet_01v8 m.xd1.xno1.msky130_fd_pr__nfet_01v8 m.xd1.xno2.msky130_fd_pr__nfet_01v8 )
set maxerr_runs = ( )
let k = 0
while k < 8
  alterparam sel = $&k
  reset
  dc vx -20 20 0.5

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
  let maxerr_keep = abs(v(vx) - 10) ge 1
  set maxerr_runs = ( $maxerr_runs $curplot )

  if k = 0
    * node readings and drivers, input 0 at +FS
    let points_x = v(vx)
    let points_v_win = v(in0)
    let points_v_clamp = v(in1)
    let points_dvds_m1_mc_mv = (v(xcore.xc0.d1) - v(xcore.dc)) * 1e3
    set points_plot = $curplot
    set points_jobs = ( at v_win 20 - at v_clamp 20 - at dvds_m1_mc_mv 20 - )
    let margin_judged = v(vx) ge 19.99
    set margin_runs = ( $curplot drv_margin_mv )
  end
  let k = k + 1
end
.endc
.include $ROOT/benches/measure/maxerr.ctl
.include $ROOT/benches/measure/margin.ctl
.include $ROOT/benches/measure/points.ctl
.end
