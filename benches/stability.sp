* phase margin of the max loop (+2, 10, 20 uA) and of the minimum loop (-2, -10, -20 uA)
.include $ROOT/benches/drivers.inc

* out mirror and its load
* The mirror's input pole is outside both loops, and the cascoded Mc barely sees node A's swing.
XOM vdd 0 ina nb pd out kpm_outmirror
CL out 0 1p

* node A standing sink
XSINK ina nb 0 asink

* winner on input 0, losers on the rest
.param xw=10 xl=0
VC0 c0 0 {xw}
VC1 c1 0 {xl}
VC2 c2 0 {xl}
VC3 c3 0 {xl}
VC4 c4 0 {xl}
VC5 c5 0 {xl}
VC6 c6 0 {xl}
VC7 c7 0 {xl}

* AC current into the winning input
* Node A copies the winner's M1 (max loop) or the M4 limiters (minimum loop), so i(vao) over the
* injected current is the closed-loop H = T/(1 + T), and the loop gain is T = H/(1 - H).
IZ 0 in0 DC 0 AC 1u

.control
set num_threads=1
set loop_runs = ( )

* losers at zero, or 5 uA below a negative winner
foreach wv 2 10 20 -2 -10 -20
  let xlv = ($wv lt 0) * ($wv - 5)
  alterparam xw = $wv
  alterparam xl = $&xlv
  reset
  ac dec 40 10k 5g
  let loop_h = i(vao) / 1u
  set loop_runs = ( $loop_runs $curplot )
end
.endc
.include $ROOT/benches/measure/loop.ctl
.end
