# kokphasemax

kokphasemax is a current-mode envelope detector for the AGC loop of a low-IF receiver, on SKY130 with one
1.62 to 1.98 V supply, -40 to 85 C. Two transconductors turn the I and Q voltages into currents, a phase
combiner forms eight currents A cos(phi - k 45 deg), and a class-AB bidirectional 8-input max core picks the
largest. Its output follows the I/Q amplitude with a ripple of 7.8% at eight times the tone frequency, and an
output mirror copies it into a res_high_po load that stands for the AGC filter input. With every input
negative the same core works as a minimum circuit, its second mode, when node A is loaded by a sink that
takes the current the core returns. The out mirror of kokphasemax can only source, so its OUT has no second
mode.

The max core is ported from "Bi-directional Multiple-Input Maximum Circuit in Current-mode" (Karbkaew,
Kamsri, Songsataya, Riewruja), section 2.2, from a -+3 V, 0.5 um process to a single 1.8 V supply.

```
 VIP/VIN --> kpm_gm (I) --- GNP GNM GPP GPM --+
                                              +--> kpm_combiner -- IN0..IN7 --> kpm_maxcore -- A --> kpm_outmirror --> OUT
 VQP/VQN --> kpm_gm (Q) --- GNP GNM GPP GPM --+                                                       (R_L 40 kohm)    (C_L 1 pF)
 IREF, PD --> kpm_bias -- PB NC PC VC1 VB1 (NB = IREF) --> every block
```

## Results

The figures below come from the CI run of commit 318a923 (`.ci/run` on a clean clone, which runs
`signoff run` on both configurations); the CI run of commit ce8de9e, which adds these documents, gave the
same figures and took 12.1 minutes on 8 cores. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistors and capacitors)
and fast (ff, 1.98 V, 85 C, low), with 10 fixed-seed mismatch samples at tt where a row asks for them. The
max core is drawn (layout/maxcore.py) and simulated as its C-only extraction in every bench that uses it;
the other blocks are schematics with estimated wire loads. The model row compares the real-number model
with those transistors. signoff/kokphasemax.toml ends SIGNOFF OPEN: the rows not met stand in
signoff/pending with their figures and reasons. signoff/maxcore.toml ends SIGNOFF PASS. Only SIGNOFF PASS
is signed off.

| Row | Limit | tt | ss_cold | ff_hot | State | View |
|---|---|---|---|---|---|---|
| Static max error | at most 0.4 uA | 0.051 | 0.026 | 0.083 | met | extracted core |
| Envelope ripple, 20 uA tone | at most 12% | 8.79 | 8.73 | 8.81 | met | extracted core |
| Envelope linearity, 2 to 20 uA | at most 1 dB | 0.54 | 0.45 | 0.63 | met | extracted core |
| Linearity under mismatch, 10 samples | at most 1 dB | 0.55 to 1.15 | | | missed: in one sample of ten with whole-tone-period means, in most samples with single ripple-period means (open) | extracted core |
| Max-path bandwidth | at least 20 MHz | | 50.4 | | met | extracted core |
| Settling to 2%, 2 to 20 uA and back | at most 1000 ns | 878 | 863 | 913 | met | extracted core |
| Supply power, 20 uA tone | at most 1.5 mW | 1.37 | | | met | extracted core |
| Model agreement, static transfer | at most 0.3 uA | 0.053 | 0.154 | 0.041 | met | model against extracted core |
| Function (tone 0, 5, 20 uA) | 12.04 -+ 1 dB | 12.22 | 12.13 | 12.27 | met | extracted core |
| Selector loops' phase margin | at least 45 deg | 54.0 | 56.3 | 52.5 | met | extracted core |
| Start-up from power-down | at most 2000 ns | 1424 | 1525 | 1370 | met | extracted core |
| Linearity over 30 dB (stretch) | at most 1 dB | 1.62 | 1.45 | 1.83 | missed | extracted core |
| Bandwidth (stretch) | at least 40 MHz | | 50.4 | | met | extracted core |

"Extracted core" means the max core is its C-only extraction and the other blocks are schematics. The
stability figure is the least over six points: the max loop at +2, 10 and 20 uA and the minimum loop with
every input negative at -2, -10 and -20 uA. In signoff/maxcore.toml the drawn core alone, driven by
schematic copies of the combiner's output stage into the out mirror, is held to the bandwidth at ss_cold,
with Magic and KLayout DRC clean and a netgen LVS match; it is 81.8 x 203.1 um (16,620 um2).

The project's own rows, one or more for each design review finding, are in doc/design_review.rst with
their figures. doc/datasheet.md explains the design and shows its main curves.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIP, VIN | input | I voltage, differential, common mode 1.40 V, 88 uA/V at tt |
| VQP, VQN | input | Q voltage, as I |
| IREF | input | 10 uA reference current into the pin |
| PD | input | high: power-down, every bias gate on its off rail |
| OUT | output | envelope voltage across R_L (40 kohm): a pedestal plus the max current |

## Blocks

| Cell | File | Job |
|---|---|---|
| kpm_bias | ip/kpm_bias.spice | cascoded mirror tree from IREF, cascode gates, loser-clamp gate VB1 from a replica, wake-up currents ended by replicas |
| kpm_gm | ip/kpm_gm.spice | degenerated NMOS pair, one tail at the centre tap of R_S, folded into NMOS bus diodes and unity N to P copies |
| kpm_combiner | ip/kpm_combiner.spice | eight outputs from the same unit devices (a long P copy, a cascoded N copy), diagonals 12:17, 1 uA standing into each |
| kpm_maxcore | ip/kpm_maxcore.spice | eight max cells (M1 to M5, M1 and M4 cascoded, the steering pair M6 and M7 that holds a loser's node), Ma, Mc, Md, the limiter bias (M5R, VCM diode, IB2, VR replica), the steering level VRF from S5 |
| kpm_outmirror | ip/kpm_outmirror.spice | low-voltage cascode PMOS mirror into R_L, standing sink from NB |
| kokphasemax | ip/kokphasemax.spice | the top, wiring only |

layout/maxcore.py draws kpm_maxcore with klayout.db into build/gds/kpm_maxcore.gds (`make gds`), and
layout/plot.py makes doc/kpm_maxcore.png from it (`make plot`). The GDS is built, never committed.

![kpm_maxcore layout](doc/kpm_maxcore.png)

## Running it

The project needs ngspice 45, the SKY130 kit (sky130A under $PDK_ROOT), Magic, Netgen, Icarus Verilog 13
(iverilog, vvp), python3 with the klayout module, GNU make and the sign-off command `signoff`, which holds
every figure to the specification's locked limits (signoff/kokphasemax.limits.toml,
signoff/maxcore.limits.toml). The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. Two commands set it up and check it from a clean clone:

    bash .ci/run     # installs what is missing, runs the tests, then signoff run on every configuration
    make test        # the measures' and the fitter's tests alone

CI (.ci/run) installs what it needs, runs `make test`, prints signoff/pending and runs `signoff run` on every
configuration in signoff/ (`make signoff`, which first builds the GDS). Other targets: `make typical` (the
chain's benches at tt and their table), `make crossings` (each block's shortest bench at the crossings of
the specification's ranges, outside CI; results in doc/crossings.md), `make records` (the model's long
records, doc/records.md) and `make datasheet` (the datasheet's plots, which installs matplotlib from PyPI). A single bench at one corner, while
working:

    signoff sim signoff/kokphasemax.toml track --corner tt

## Benches and measures

Each bench in benches/ is a plain ngspice deck that prints its figures as `name = value`. The chain benches
(tone, track, linearity, settling, startup, clip) share benches/chain.inc, which drives I and Q through 1 kohm
per pin with 10 ns edges. All but clip first run benches/gm_cal.ctl, which measures this corner's Gm and
scales the drive so that an amplitude is the named core-input current. The core benches (static, negative,
bandwidth, core_bandwidth, stability, handover, tie) share benches/drivers.inc, which drives every core input
through a copy of the combiner's output stage and loads node A with the out mirror.

The figures are computed by the measures in benches/measure (settling, linearity, ripple, power, track,
static max error, bandwidth, loop gain, handover, offsets, clipping, device margins, readings and slopes
off a swept curve, peaks over a window) and by benches/gm_cal.ctl. Each has known-answer cases in
tests/cases: a signal with a set answer, a second case with the values in the other order where a
measure picks a worst, and a missing or short input that must print nothing. The model's fitter and the
records' measures (model/fit.py, model/records.py) have unit tests of the same kind in tests/test_*.py,
which `make test` runs too.

## Model

model/kokphasemax.sv is a real-number SystemVerilog model of the chain, for records too long for the
transistors. The model bench (model/bench.py, bench model in signoff/kokphasemax.toml) simulates the
blocks at each corner with ammeters between them, fits the model's parameters to each block, replays the
chain's static sweep in the model under Icarus and prints agree_ua, the worst difference from the
transistors, with every fitted parameter. `make records` runs the model's long records (amplitude steps
over 30 dB, a slow ramp, steps of I) at three corners into doc/records.md.

## Documents

- doc/datasheet.md: the design explained, the porting note, ports, results and the main curves.
- doc/records.md: the model's long records, written by `make records`.
- doc/design_review.rst: the design review findings, with the bench and figure that shows each.
- doc/design-notes.md: the design failures met, with cause and fix, and the attempts on the open rows.
- doc/crossings.md: the crossings run and its results.
