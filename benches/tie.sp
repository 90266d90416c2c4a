* tie excess: input 0's current with all eight inputs tied against input 0 as a lone winner
.include $ROOT/benches/drivers.inc

* out mirror and its load
XOM vdd 0 ina nb pd out kpm_outmirror
CL out 0 1p

* levels 0.3, 0.63, 1 and 2 uA, one a step of vx
* Each point of this sweep goes through gmin stepping on the extracted core, so only the four levels
* are solved.
.param tie=1 low=0
VX vx 0 0
BL lev 0 V = pwl(v(vx), 0, 0.3, 1, 0.63, 2, 1, 3, 2)

* input 0 at the level, the others tied to it or at low
BC0 c0 0 V = v(lev)
BC1 c1 0 V = tie * v(lev) + (1 - tie) * low
BC2 c2 0 V = tie * v(lev) + (1 - tie) * low
BC3 c3 0 V = tie * v(lev) + (1 - tie) * low
BC4 c4 0 V = tie * v(lev) + (1 - tie) * low
BC5 c5 0 V = tie * v(lev) + (1 - tie) * low
BC6 c6 0 V = tie * v(lev) + (1 - tie) * low
BC7 c7 0 V = tie * v(lev) + (1 - tie) * low

* clamp sense
* A copy of one M3 reads the clamp current on input 1, because the drawn core's own devices have no
* names to probe. Its source and well follow input 1's node without loading it.
BS3 cs 0 V = v(in1)
XS3 cd vb1 cs cs sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
VS3 vdd cd 0

* limiter sense, as in the negative bench
BSG sg 0 V = v(xcore.vcm)
XS4 s4 sg vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XS4C s4c 0 s4 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
VS4 s4c 0 0.5
.save v(lev) v(in0) i(va0) i(vao) i(vs3) i(vs4)

.control
set num_threads=1

* all eight tied
alterparam tie = 1
reset
dc vx 0 3 1
set tie_plot = $curplot

* input 0 alone, the same buses
alterparam tie = 0
reset
dc vx 0 3 1

* driver difference, the core's own excess, and the two together
let points_x = v(lev)
let points_tie_drv_ua = ({$tie_plot}.i(va0) - i(va0)) * 1e6
let points_tie_core_ua = ({$tie_plot}.i(vao) - {$tie_plot}.i(va0)) * 1e6
let points_tie_excess_ua = points_tie_drv_ua + points_tie_core_ua
let points_tie_lone_core_ua = (i(vao) - i(va0)) * 1e6
let points_tie_dv_mv = (v(in0) - {$tie_plot}.v(in0)) * 1e3
let points_tie_clamp_ua = {$tie_plot}.i(vs3) * 1e6
let points_tie_m4_ua = {$tie_plot}.i(vs4) * 1e6

* the same at the other levels
set tie_jobs = ( )
foreach tie_name drv core excess lone_core dv clamp m4
  strcmp tie_is_dv $tie_name dv
  if $tie_is_dv = 0
    set tie_suffix = mv
  else
    set tie_suffix = ua
  end
  let points_tie_{$tie_name}_0p3_{$tie_suffix} = points_tie_{$tie_name}_{$tie_suffix}
  let points_tie_{$tie_name}_1_{$tie_suffix} = points_tie_{$tie_name}_{$tie_suffix}
  let points_tie_{$tie_name}_2_{$tie_suffix} = points_tie_{$tie_name}_{$tie_suffix}
  set tie_jobs = ( $tie_jobs at tie_{$tie_name}_{$tie_suffix} 0.63 - at tie_{$tie_name}_0p3_{$tie_suffix} 0.3 - )
  set tie_jobs = ( $tie_jobs at tie_{$tie_name}_1_{$tie_suffix} 1 - at tie_{$tie_name}_2_{$tie_suffix} 2 - )
end
set points_plot = $curplot
set points_jobs = ( $tie_jobs )
.endc
.include $ROOT/benches/measure/points.ctl
.end
