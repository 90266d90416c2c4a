* lag and lost charge as two inputs cross at the top of a 100 kHz tone, axis and diagonal new winners
.include $ROOT/benches/drivers.inc

* out mirror and its load
XOM vdd 0 ina nb pd out kpm_outmirror
CL out 0 1p

* tone of amplitude a at 22.5 deg
* hold 0.2 us, ramp 1.2 us, cross at 0.8 us
* Inputs 0 (axis) and 1 (diagonal stage) cross at a cos(22.5 deg), each moving at a w sin(22.5 deg)
* (4.81 uA/us at 20 uA). dir = 1 makes input 1 the new winner, dir = -1 input 0. With ts = 100 the same
* ramp runs 100 times slower, which leaves the static part of the tie error.
.param a=20 ts=1 dir=1
.param lv={a * 0.92388} dv={a * 2 * 3.14159265 * 1e5 * 0.38268 * 0.6e-6} ov={a * 0.38268}
VC0 c0 0 PWL(0 {lv + dir * dv} {0.2u * ts} {lv + dir * dv} {1.4u * ts} {lv - dir * dv})
VC1 c1 0 PWL(0 {lv - dir * dv} {0.2u * ts} {lv - dir * dv} {1.4u * ts} {lv + dir * dv})
VC2 c2 0 {ov}
VC3 c3 0 {-ov}
VC4 c4 0 {-lv}
VC5 c5 0 {-lv}
VC6 c6 0 {-ov}
VC7 c7 0 {ov}

* ledger test sources, one node at a time
.param ac0=0 ac1=0
IAC0 in0 0 DC 0 AC {ac0}
IAC1 in1 0 DC 0 AC {ac1}
.save i(va0) i(va1) i(vao) v(in0) v(in1) i(v.xd0.vpo) i(v.xd0.vno) i(v.xd1.vpo) i(v.xd1.vno)

.control
set num_threads=1
alterparam fingers1 = 24
set handover_runs = ( )
set handover_names = ( )
set cap_jobs = ( )

* new winner on the diagonal stage, then on the axis stage
foreach family diag axis
  strcmp is_diag $family diag
  if $is_diag = 0
    alterparam dir = 1
  else
    alterparam dir = -1
  end

  * capacitance ledger of the new winner's node at the 20 uA start, 10 MHz
  * Below a few MHz the clamp looks inductive, since VB1 is fed at about 0.1 uA, so the node is read
  * at 10 MHz, where it is a capacitance within 1% of a reading with VB1 held.
  alterparam a = 20
  alterparam ts = 1
  if $is_diag = 0
    alterparam ac0 = 0
    alterparam ac1 = 1
  else
    alterparam ac0 = 1
    alterparam ac1 = 0
  end
  reset
  ac lin 1 10meg 10meg
  if $is_diag = 0
    let cap_v = v(in1)
    let cap_drv = -i(va1)
    let cap_drv_p = -i(v.xd1.vpo)
    let cap_drv_n = -i(v.xd1.vno)
  else
    let cap_v = v(in0)
    let cap_drv = -i(va0)
    let cap_drv_p = -i(v.xd0.vpo)
    let cap_drv_n = -i(v.xd0.vno)
  end
  let cap_{$family}_cin_ff = -1 + 0 * cap_v
  let cap_{$family}_drv_p_ff = cap_drv_p
  let cap_{$family}_drv_n_ff = cap_drv_n
  let cap_{$family}_drv_wire_ff = cap_drv - cap_drv_p - cap_drv_n
  let cap_{$family}_core_ff = -1 - cap_drv
  set cap_jobs = ( $cap_jobs $curplot {$family}_cin_ff $curplot {$family}_drv_p_ff $curplot {$family}_drv_n_ff )
  set cap_jobs = ( $cap_jobs $curplot {$family}_drv_wire_ff $curplot {$family}_core_ff )
  alterparam ac0 = 0
  alterparam ac1 = 0

  * amplitudes of 20 and 2 uA, each at tone speed then 100 times slower
  foreach av 20 2
    if $av = 20
      set handover_names = ( $handover_names handover_pc )
    else
      set handover_names = ( $handover_names handover_2ua_pc )
    end
    foreach tsv 1 100
      alterparam a = $av
      alterparam ts = $tsv
      reset
      let tstep = 1n * $tsv
      let tstop = 1.6u * $tsv
      tran $&tstep $&tstop

      * currents and nodes, windows, slope and level
      if $is_diag = 0
        let ho_a = i(va0)
        let ho_b = i(va1)
        let ho_vnew = v(in1)
        let ho_vold = v(in0)
      else
        let ho_a = i(va1)
        let ho_b = i(va0)
        let ho_vnew = v(in0)
        let ho_vold = v(in1)
      end
      let ho_out = i(vao)
      let ho_from = 0.3u * $tsv
      let ho_cross = 0.4u * $tsv
      let ho_at = 0.8u * $tsv
      let ho_to = 1.35u * $tsv
      let ho_scale = $tsv
      let ho_rate = $av * 2 * pi * 1e5 * 0.38268 * 1e-6 / $tsv
      let ho_level = $av * 0.92388
      set handover_runs = ( $handover_runs $curplot )
    end
  end
end
.endc
.include $ROOT/benches/measure/handover.ctl
.include $ROOT/benches/measure/cap.ctl
.end
