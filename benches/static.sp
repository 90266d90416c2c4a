* static: static max error of the core, each input swept -FS..+FS, others at 10 uA (static_error)
.include $ROOT/benches/drivers.inc
XOM vdd 0 ina nb pd out kpm_outmirror
CL out 0 1p
.param sel=0
VX vx 0 0

* the swept input follows vx; the other seven sit at 10 uA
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

.control
set num_threads=1
let worst = 0
let ok = 1
let vwin = 0
let dvds = 0
let vcl = 0
let k = 0
while k < 8
  alterparam sel = $&k
  reset
  dc vx -20 20 0.5
  if length(v(in0)) < 81
    let ok = 0
  end
  * current into each core input
  let i0 = i(va0)
  let i1 = i(va1)
  let i2 = i(va2)
  let i3 = i(va3)
  let i4 = i(va4)
  let i5 = i(va5)
  let i6 = i(va6)
  let i7 = i(va7)
  let m01 = (i0 + i1 + abs(i0 - i1)) / 2
  let m23 = (i2 + i3 + abs(i2 - i3)) / 2
  let m45 = (i4 + i5 + abs(i4 - i5)) / 2
  let m67 = (i6 + i7 + abs(i6 - i7)) / 2
  let ma = (m01 + m23 + abs(m01 - m23)) / 2
  let mb = (m45 + m67 + abs(m45 - m67)) / 2
  let imax = (ma + mb + abs(ma - mb)) / 2
  * current that node A sinks into the core
  let iout = i(vao)
  let keep = abs(v(vx) - 10) ge 1
  let err = abs(iout - imax) * keep
  let e = vecmax(err)
  if e > worst
    let worst = e
  end
  let last = length(iout) - 1
  if k = 0
    let vwin = v(in0)[last]
    let dvds = v(xcore.xc0.d1)[last] - v(xcore.dc)[last]
    let vcl = v(in1)[last]
  end
  let k = k + 1
end
if ok = 1
  let worst_ua = worst * 1e6
  let dvds_mv = dvds * 1e3
  echo "max_err_ua = $&worst_ua"
  echo "v_win = $&vwin"
  echo "v_clamp = $&vcl"
  echo "dvds_m1_mc_mv = $&dvds_mv"
end
.endc
.end
