# Crossings of the specification's ranges

The three sign-off corners take process, supply and temperature together. Before the corners count as
closed, the benches below were run once at the crossings that the specification's ranges also allow: slow
and cold, fast and hot at the low supply, the two skewed processes hot at the low supply, and the passives
opposite the transistors. The runs are outside CI, made on commit a476346 (a run on ddd4167, the same
circuit, printed the same figures) with

    make crossings

which runs `signoff sim signoff/crossings/crossings.toml BENCH --corner ... --samples 0` for each bench
below and keeps every printout in build/crossings/. The max core is its C-only extraction, the other blocks
schematics. No mismatch samples were run at the crossings, so offset_mismatch, linearity_mismatch and
ripple_mismatch are judged at tt only, in CI.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| fs_hot_low | fs | 1.62 V | 85 C | typical |
| sf_hot_low | sf | 1.62 V | 85 C | typical |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_hot_high_rc | ff | 1.98 V | 85 C | high |

## The chain: tone, settling, start-up, power-down

| Corner | ripple, % (row 12, margin row 10) | power, mW | settling, ns (row 1000, margin row 830) | startup, ns; wake_left, mV | pd_current, uA |
|---|---|---|---|---|---|
| ss_cold | 8.73 | 1.132 | 862.5 | 1526; 0.19 | 0.078 |
| ff_hot_low | 9.01 | 1.221 | 952.5 | 1501; 0.58 | 0.372 |
| fs_hot_low | 9.49 | 1.177 | 997.5 | 1708; 0.40 | 0.283 |
| sf_hot_low | 8.80 | 1.214 | 957.5 | 1243; 0.43 | 0.119 |
| ss_cold_low_rc | 8.95 | 1.139 | 852.5 | 1508; 0.16 | 0.078 |
| ff_hot_high_rc | 8.55 | 1.550 | 927.5 | 1389; 0.93 | 0.632 |

## The max core: static and negative sweeps, hand-over, tie, loops

| Corner | static_error, uA | driver_window, mV | v_win at +FS, V | min_mode_error, uA, node A loaded by the out mirror and a 30 uA standing sink | limiter_standing, uA | stability, least deg |
|---|---|---|---|---|---|---|
| ss_cold | 0.026 | 75.9 | 1.418 | 0.021 | 0.534 | 56.3 |
| ff_hot_low | 0.066 | 169.6 | 1.177 | 0.172 | 0.520 | 53.4 |
| fs_hot_low | 0.032 | 178.6 | 1.282 | 0.039 | 0.521 | 53.0 |
| sf_hot_low | 0.073 | 174.6 | 1.147 | 0.345 | 0.488 | 54.2 |
| ss_cold_low_rc | 0.026 | 72.9 | 1.421 | 0.024 | 0.506 | 56.3 |
| ff_hot_high_rc | 0.086 | 174.8 | 1.171 | 0.157 | 0.592 | 53.1 |

| Corner | handover_charge, pC, 20 uA (row 0.035) | at 2 uA, pC | handover_lag, ns (row 56) | tie_excess, uA (row 0.02): drivers + core |
|---|---|---|---|---|
| ss_cold | 0.029 | 0.051 to 0.054 | 42 to 288 | 0.061: 0.063 - 0.002 |
| ff_hot_low | 0.034 | 0.049 to 0.058 | 68 to 329 | 0.078: 0.061 + 0.017 |
| fs_hot_low | 0.047 | 0.061 to 0.068 | 81 to 368 | 0.066: 0.063 + 0.003 |
| sf_hot_low | 0.033 | 0.045 to 0.055 | 66 to 317 | 0.089: 0.061 + 0.029 |
| ss_cold_low_rc | 0.028 | 0.050 to 0.054 | 40 to 288 | 0.061: 0.063 - 0.002 |
| ff_hot_high_rc | 0.034 | 0.042 to 0.052 | 69 to 299 | 0.114: 0.060 + 0.054 |

## The transconductor, the offsets and the out mirror

| Corner | gm_window margin, mV (CM -0.1 / +0.1 V) | offset_family, uA | worst offset, uA, no mismatch | out mirror gain; node A, V; pole, MHz |
|---|---|---|---|---|
| ss_cold | 74.4 (74.0 / 74.8) | 0.040 | 0.126 | 0.996; 0.387; 113 |
| ff_hot_low | 51.5 (51.1 / 51.9) | 0.009 | 0.020 | 0.998; 0.592; 80 |
| fs_hot_low | 67.2 (66.7 / 39.3) | 0.018 | 0.034 | 0.998; 0.622; 83 |
| sf_hot_low | 54.7 (54.3 / 48.4) | 0.024 | 0.052 | 0.997; 0.537; 84 |
| ss_cold_low_rc | 75.1 (74.8 / 75.5) | 0.054 | 0.174 | 0.996; 0.385; 100 |
| ff_hot_high_rc | 52.8 (52.3 / 53.1) | 0.008 | 0.039 | 0.999; 0.955; 88 |

## What holds and what misses

The ripple holds at every crossing, at most 9.49% at fs_hot_low, so ripple_margin (10%) holds there too, and
driver_window holds at every crossing (least 72.9 mV at ss_cold_low_rc; a run of the static bench on commit
000ecc2 had read 15.5 mV at sf_hot_low). Settling holds its 1000 ns at every crossing but with 2.5 ns to
spare at fs_hot_low (997.5 ns). Min mode reads 0.345 uA at sf_hot_low against 0.4 uA. Start-up, wake_off,
pd_current, stability, static_error, cascode_match, limiter_standing, gm_window, offset_family and the ramp
rows hold at every crossing.

Missed at a crossing:
- handover_charge at fs_hot_low: 0.047 pC against 0.035 pC (the sign-off corners read 0.029 to 0.032 pC).
  Its new winner's node reaches 1.04 V at the crossing against a v_win of 1.25 V. It stands as a result,
  not as a row of signoff/pending, since the row is judged at the sign-off corners.
- The rows that miss at the sign-off corners miss here too: handover_lag, winner_node (1.421 V at
  ss_cold_low_rc), tie_excess (0.061 to 0.114 uA), settling_margin (852.5 to 997.5 ns).
- power and power_margin are judged at tt only; the crossings read 1.13 to 1.55 mW, the most at
  ff_hot_high_rc, 1.98 V.
