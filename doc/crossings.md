# Crossings of the specification's ranges

The three sign-off corners take process, supply and temperature together. Before the corners count as
closed, each block's shortest bench was run once at the crossings that the specification's ranges also
allow: slow and cold, fast and hot at the low supply, the two skewed processes hot at the low supply, and
the passives opposite the transistors. The runs are outside CI, made on commit 1e200e2 with

    make crossings

which runs `signoff sim signoff/crossings/crossings.toml BENCH --corner ...` for each bench below and keeps
every printout in build/crossings/. The max core is its C-only extraction, the other blocks schematics.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| fs_hot_low | fs | 1.62 V | 85 C | typical |
| sf_hot_low | sf | 1.62 V | 85 C | typical |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_hot_high_rc | ff | 1.98 V | 85 C | high |

Each block's shortest bench: the transconductor's gm_window, the transconductor and combiner's offsets (an
operating point, with 10 mismatch samples), the max core's stability (AC, both loops, six points), the out
mirror's own bench, and the bias's startup (the whole chain from power-down).

| Corner | gm_window margin, mV (CM -0.1 / +0.1 V) | offset_family, uA | offset_mismatch, uA (10 samples) | stability, least deg | startup, ns; wake_left, mV | out mirror gain; node A, V; pole, MHz |
|---|---|---|---|---|---|---|
| ss_cold | 74.4 (74.0 / 74.8) | 0.043 | 0.150 to 0.298 | 55.0 | 1516; 0.24 | 0.996; 0.387; 113 |
| ff_hot_low | 51.5 (51.1 / 51.9) | 0.007 | 0.061 to 0.162 | 53.8 | 1474; 0.58 | 0.998; 0.592; 80 |
| fs_hot_low | 67.2 (66.7 / 39.3) | 0.020 | 0.047 to 0.174 | 53.6 | 1710; 0.38 | 0.998; 0.622; 83 |
| sf_hot_low | 54.7 (54.3 / 48.4) | 0.023 | 0.063 to 0.195 | 53.9 | 1162; 0.52 | 0.997; 0.537; 84 |
| ss_cold_low_rc | 75.1 (74.8 / 75.4) | 0.058 | 0.209 to 0.352 | 55.1 | 1501; 0.25 | 0.996; 0.385; 100 |
| ff_hot_high_rc | 52.8 (52.3 / 53.1) | 0.009 | 0.063 to 0.186 | 52.9 | 1401; 0.95 | 0.999; 0.955; 88 |

Every row that these benches feed holds at every crossing except offset_mismatch, which misses at every
corner as it does at the sign-off corners (it stands in signoff/pending). The tightest figures are the
transconductor's margin at ff_hot_low (51.5 mV against 50 mV) and start-up at fs_hot_low (1710 ns against
2000 ns). With the input common mode 0.1 V high, the transconductor keeps 39.3 mV at fs_hot_low, where the
row asks only that every device stays saturated. No block was mended for the crossings, so no case was
added as a row.

The static and negative benches, which run the max core through DC sweeps of all eight inputs, were not
run at the crossings (about 15 minutes each on the extracted core); the core's stability bench stands for
the core.
