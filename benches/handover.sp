* output lag behind the ideal max as two inputs cross at the top of a 100 kHz tone
.include $ROOT/benches/drivers.inc

* out mirror and its load
XOM vdd 0 ina nb pd out kpm_outmirror
CL out 0 1p

* tone of amplitude a at 22.5 deg
* hold 0.2 us, ramp 1.2 us, cross at 0.8 us
* Inputs 0 and 1 cross at a cos(22.5 deg), each moving at a w sin(22.5 deg) (4.81 uA/us at 20 uA).
* With ts = 100 the same ramp runs 100 times slower, which leaves the static part of the tie error.
.param a=20 ts=1
.param lv={a * 0.92388} dv={a * 2 * 3.14159265 * 1e5 * 0.38268 * 0.6e-6} ov={a * 0.38268}
VC0 c0 0 PWL(0 {lv + dv} {0.2u * ts} {lv + dv} {1.4u * ts} {lv - dv})
VC1 c1 0 PWL(0 {lv - dv} {0.2u * ts} {lv - dv} {1.4u * ts} {lv + dv})
VC2 c2 0 {ov}
VC3 c3 0 {-ov}
VC4 c4 0 {-lv}
VC5 c5 0 {-lv}
VC6 c6 0 {-ov}
VC7 c7 0 {ov}
.save i(va0) i(va1) i(vao)

.control
set num_threads=1
set handover_runs = ( )

* amplitudes of 20 and 2 uA
foreach av 20 2
  * tone speed, then 100 times slower
  foreach tsv 1 100
    alterparam a = $av
    alterparam ts = $tsv
    reset
    let tstep = 1n * $tsv
    let tstop = 1.6u * $tsv
    tran $&tstep $&tstop

    * currents, windows, slope and level
    let ho_a = i(va0)
    let ho_b = i(va1)
    let ho_out = i(vao)
    let ho_from = 0.3u * $tsv
    let ho_cross = 0.4u * $tsv
    let ho_to = 1.2u * $tsv
    let ho_rate = $av * 2 * pi * 1e5 * 0.38268 * 1e-6 / $tsv
    let ho_level = $av * 0.92388
    set handover_runs = ( $handover_runs $curplot )
  end
end
.endc
.include $ROOT/benches/measure/handover.ctl
.end
