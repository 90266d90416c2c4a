# Design review

The plan was reviewed before any design work, and each finding below changed it. A second review of the plan
and the specification added case C1. Every finding has a bench that shows it, and most have a row of the
project's own in signoff/kokphasemax.toml, so that `signoff run` judges them at every corner.

Figures are from the schematic, from `signoff run signoff/kokphasemax.toml` (all three corners, mismatch at tt
with 10 fixed seeds), on the netlists of this commit. "Open" means the row stands in signoff/pending.

| | Failing case | Severity | Fix | Test | Figure at tt | Other corners | State |
|---|---|---|---|---|---|---|---|
| R1 | Losing inputs fall to the rail and each winner change recharges a node from zero current | ripple and linearity | loser clamp M3 on every cell, gate V_B1 from a replica in kpm_bias | handover bench, row handover_lag (56 ns, 2 deg) | 111 ns at 20 uA, 149 ns at 2 uA | 290 ns at ss_cold, 194 ns at ff_hot | open |
| R2 | The winner node stack does not fit at ss_cold | clipping at 1.25 FS | M2 in an isolated p-well with body at source; static bench drives each input through copies of the combiner's output stage | static bench, rows winner_node (1.25 V) and driver_window (50 mV) | v_win 1.37 V, driver margin 42.6 mV | 1.48 V and -195 mV at ss_cold | open |
| R3 | The Gm stage has no common-mode window at ss_cold | tone peaks clip | folded Gm with PMOS current-source loads, no PMOS diode above the pair, CM 1.40 V | gm_window bench, rows gm_window (50 mV), gm_cm_window_low and _high (CM -+0.1 V) | 73.1 mV; 72.9 and 73.3 mV at -+0.1 V | 44.6 mV at ss_cold, 39.3 mV at ff_hot | open |
| R4 | Mc copies the winner's M1 across up to 1 V of V_DS difference | static error | NMOS cascodes on all M1 and on Mc from one gate VC1; low-voltage cascode out mirror | static bench, row cascode_match (-+20 mV), and static_error | 4.0 mV; static error 0.052 uA | 6.9 mV at ss_cold, 1.8 mV at ff_hot | met |
| R5 | Axis and diagonal inputs built differently | linearity | all eight inputs from the same unit devices and cascodes in kpm_combiner | offsets bench at zero tone, row offset_family (0.1 uA) | 0.0037 uA | 0.0073 uA at ss_cold, 0.015 uA at ff_hot | met |
| R6 | The offset budget did not fit beside the pole and power budgets | linearity under mismatch | one tail at the centre tap of R_S, unity N to P copies | offsets bench with 10 samples, row offset_mismatch (0.11 uA); linearity_mismatch | worst offset 0.17 to 1.04 uA; linearity 0.79 to 3.17 dB | tt only | open |
| R7 | The linearity bench could not measure under mismatch, and ties had no budget | false linearity error | windows of one whole tone period from the same tone phase | linearity bench, row linearity_window: the errors from windows half a tone period apart, 10 samples (0.05 dB) | 0.003 dB worst of 10 samples | tt only | met |
| R8 | Start-up from power-down overruns its budget | start-up | self-terminating wake-up current in kpm_bias | startup bench, row startup (2 us) | 564 ns | 670 ns at ss_cold, 590 ns at ff_hot | met |
| R9 | The minimum loop is live only with every input negative, and rings there | stability | stability points at both signs; IB2 = 10 uA | stability bench, row stability | max loop 53.3 to 58.6 deg; minimum loop 69.3 deg at -2 uA, not live at -10 and -20 uA | max loop 54.9 to 86.1 deg; minimum loop 52.3 deg at -2 uA at ff_hot, not live at ss_cold | open |
| C1 | Chain benches applied A / Gm_tt, so the slow corner never saw 20 uA | every chain row | benches/gm_cal.ctl measures this corner's Gm and scales the drive; the fixed-voltage 1.25 FS drive stays as its own bench | every chain bench prints gm_uav; clip bench, row clip_125fs (-+1 dB) | Gm 83.2 uA/V; -0.14 dB | -0.68 dB at ss_cold, -0.22 dB at ff_hot | met |

## Notes on the open findings

R1: the lag comes from the charge a losing node needs to reach v_win, about 0.3 pF times 0.4 V at tt against
a budget of 0.02 pC. At ss_cold V_B1 reaches 1.60 V with VDD at 1.62 V (the plan leaves 0.1 V), so the
PMOS source that feeds the replica runs in triode there; the lag is 290 ns at 2 uA. The ripple row holds (9.4% at tt, 9.5% at ff_hot against 12%), so the lag is not yet a
failure of a binding row.

R2: M1 and Ma were narrowed to W=12 for the max loop's phase margin (docs/design-notes.md), which raised
V_GS(Ma). At ss_cold the winner's driver leaves saturation at +FS; the clip row reads -0.68 dB there.

R9: the M3 clamps carry a negative input current before the M4 limiter does, so with every input at -10 uA
or below the minimum loop has no gain and the core's output stops near -2 uA. The I/Q drive never makes the
max negative, so no chain row sees this, but the stability row stays open until the core is bidirectional
to -FS.
