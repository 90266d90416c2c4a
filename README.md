# kokphasemax

kokphasemax is a current-mode envelope detector for the AGC loop of a low-IF receiver, on SKY130 with one
1.62 to 1.98 V supply, -40 to 85 C. Two transconductors turn the I and Q voltages into currents, a phase
combiner forms eight currents A cos(phi - k 45 deg), and a class-AB bidirectional 8-input max core picks the
largest. Its output follows the I/Q amplitude with a ripple of 7.8% at eight times the tone frequency, and an
output mirror copies it into a res_high_po load that stands for the AGC filter input.

The max core is ported from "Bi-directional Multiple-Input Maximum Circuit in Current-mode" (Karbkaew,
Kamsri, Songsataya, Riewruja), section 2.2, from a -+3 V, 0.5 um process to a single 1.8 V supply.

```
 VIP/VIN --> kpm_gm (I) --- GNP GNM GPP GPM --+
                                              +--> kpm_combiner -- IN0..IN7 --> kpm_maxcore -- A --> kpm_outmirror --> OUT
 VQP/VQN --> kpm_gm (Q) --- GNP GNM GPP GPM --+                                                       (R_L 40 kohm)    (C_L 1 pF)
 IREF, PD --> kpm_bias -- PB NC PC VC1 VB1 (NB = IREF) --> every block
```

## Results

First cut, schematic only: every figure below comes from one run of `signoff run signoff/kokphasemax.toml`
(the CI run) on the netlists of this commit, at typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high
resistors and capacitors) and fast (ff, 1.98 V, 85 C, low), with 10 fixed-seed mismatch samples at tt where
a row asks for them. The verdict is SIGNOFF OPEN: the rows that are
not met stand in signoff/pending with their figures and reasons. Only SIGNOFF PASS is signed off.

| Row | Limit | tt | ss_cold | ff_hot | State | View |
|---|---|---|---|---|---|---|
| Static max error | at most 0.4 uA | 0.052 | 0.061 | 0.061 | met | schematic |
| Envelope ripple, 20 uA tone | at most 12% | 9.41 | 7.02 | 9.52 | met | schematic |
| Envelope linearity, 2 to 20 uA | at most 1 dB | 0.41 | 0.29 | 0.19 | met | schematic |
| Linearity under mismatch, 10 samples | at most 1 dB | 0.79 to 3.17 | | | open | schematic |
| Max-path bandwidth | at least 20 MHz | | 41.0 | | met | schematic |
| Settling to 2%, 2 to 20 uA and back | at most 1000 ns | 243 | 263 | 218 | met | schematic |
| Supply power, 20 uA tone | at most 1.5 mW | 1.09 | | | met | schematic |
| Model agreement | at most 0.3 uA | | | | open (no model yet) | none (not built) |
| Function (tone 0, 5, 20 uA) | 12.04 -+ 1 dB | 12.12 | 11.73 | 12.04 | met | schematic |
| Selector loop phase margin | at least 45 deg | see below | | | open | schematic |
| Start-up from power-down | at most 2000 ns | 564 | 670 | 590 | met | schematic |
| Linearity over 30 dB (stretch) | at most 1 dB | 1.48 | 0.39 | 0.65 | missed | schematic |
| Bandwidth (stretch) | at least 40 MHz | | 41.0 | | met | schematic |

In the same run the stability bench's logs (pm_found_deg) give the max loop 53 to 86 deg of phase margin at
+2, 10 and 20 uA over the three corners. The minimum loop
has 69 deg at -2 uA at tt but no loop gain at -10 and -20 uA, so the stability row has no value yet
(docs/review.md, R9). The project's own rows, one for each review finding and one for the 1.25 FS clipping
check, are in docs/review.md.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIP, VIN | input | I voltage, differential, common mode 1.40 V, 84 uA/V at tt |
| VQP, VQN | input | Q voltage, as I |
| IREF | input | 10 uA reference current into the pin |
| PD | input | high: power-down, every bias gate on its off rail |
| OUT | output | envelope voltage across R_L (40 kohm), 2.3 uA pedestal plus the max current |

## Blocks

| Cell | File | Job |
|---|---|---|
| kpm_bias | ip/kpm_bias.spice | cascoded mirror tree from IREF, cascode gates, loser-clamp gate V_B1 from a replica, wake-up |
| kpm_gm | ip/kpm_gm.spice | degenerated NMOS pair, one tail at the centre tap of R_S, folded into NMOS bus diodes |
| kpm_combiner | ip/kpm_combiner.spice | eight cascoded output copies from the same unit devices, diagonals 12:17 |
| kpm_maxcore | ip/kpm_maxcore.spice | eight max cells (M1 to M5 with cascodes and a MIM capacitor), Ma, Mc, Md, IB2 |
| kpm_outmirror | ip/kpm_outmirror.spice | low-voltage cascode PMOS mirror into R_L, standing sink from NB |
| kokphasemax | ip/kokphasemax.spice | the top, wiring only |

## Running it

The project needs ngspice 45, the SKY130 kit (sky130A under $PDK_ROOT), GNU make and the sign-off command
`signoff`, which holds every figure to the specification's locked limits (signoff/kokphasemax.limits.toml).
The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

The main job runs the chain's benches at the typical corner and prints their results table:

    make typical

The tests run the project's own measurement code against known answers:

    make test

CI (.ci/run) installs what it needs, runs `make test`, prints signoff/pending and runs `signoff run` on every
configuration in signoff/ (`make signoff`). A single bench at one corner, while working:

    signoff sim signoff/kokphasemax.toml track --corner tt

## Benches and measures

Each bench in benches/ is a plain ngspice deck that prints its figures as `name = value`. The chain benches
(tone, track, linearity, settling, startup, clip) share benches/chain.inc, which drives I and Q through 1 kohm
per pin with 10 ns edges. All but clip first run benches/gm_cal.ctl, which measures this corner's Gm and
scales the drive so that an amplitude is the named core-input current. The core benches (static, bandwidth,
stability, handover) share benches/drivers.inc, which drives every core input through a copy of the
combiner's cascoded output stage and loads node A with the out mirror.

The figures are computed by the measures in benches/measure (settling, linearity, ripple, power, track,
static max error, bandwidth, loop gain, handover, offsets, clipping, device margins). Each has known-answer
cases in tests/cases: a signal with a set answer, a second case with the values in the other order where a
measure picks a worst, and a missing or short input that must print nothing. The node readings of the static
bench, gm_cal's Gm and the other figures of the block benches (gm_window, combiner, outmirror) are computed
inline and have no tests of their own yet; that is listed in signoff/pending.

## Documents

- docs/review.md: the design review findings, with the bench and figure that shows each.
- docs/design-notes.md: the design failures met so far, with cause and fix.
