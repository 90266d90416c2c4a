# Long records of the model

Written by `make records`, not by hand: its steps are the model bench and the linearity bench at tt,
ss_cold and ff_hot (`signoff sim`, folders under build/runs), then
`python3 model/records.py build/runs/model build/runs/linearity/spec/linearity/tt/run.log`. The model is model/kokphasemax.sv with each corner's
parameters as the model bench fitted them; every figure below is the model's.

Records: tone amplitudes 0, 0.63, 1.1, 2, 3.6, 6.3, 10 and 20 uA at 100 kHz, each settled 10 us and
averaged over 4 whole periods (lin_err_db over 2 to 20 uA, lin30_err_db over 0.63 to 20 uA, both
against the gain at 10 uA, pedestal subtracted, as the linearity bench does); a 0 to 20 uA ramp over
2 ms averaged per period (ramp_err_db, 2 to 20 uA); I steps 2 -> 20 -> 2 uA with Q = 0 (settle_ns, 2%
band, worst edge). A figure over its limit is marked MISSED.

| corner | lin_err_db (<= 1) | lin30_err_db (stretch, <= 1) | ramp_err_db (<= 1) | settle_ns (<= 1000) |
|---|---|---|---|---|
| ff_hot | 0.0855 | 0.337 | 0.0887 | 890 |
| ss_cold | 0.0485 | 0.107 | 0.0475 | 850 |
| tt | 0.064 | 0.265 | 0.0675 | 860 |
| tt, LAG_NS 0 | 0.0635 | 0.263 | 0.067 | 860 |
| tt, LAG_NS 400 | 0.066 | 0.271 | 0.0698 | 860 |

Step means of i_out (uA) at each amplitude:

| corner | 0 | 0.63 | 1.1 | 2 | 3.6 | 6.3 | 10 | 20 |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 3.439 | 4.018 | 4.467 | 5.331 | 6.867 | 9.455 | 12.99 | 22.42 |
| ss_cold | 3.249 | 3.832 | 4.273 | 5.119 | 6.622 | 9.155 | 12.62 | 21.88 |
| tt | 3.344 | 3.926 | 4.375 | 5.236 | 6.767 | 9.348 | 12.88 | 22.3 |
| tt, LAG_NS 0 | 3.344 | 3.93 | 4.382 | 5.249 | 6.79 | 9.387 | 12.94 | 22.42 |
| tt, LAG_NS 400 | 3.344 | 3.911 | 4.349 | 5.188 | 6.68 | 9.196 | 12.63 | 21.82 |

## The 30 dB stretch row at 0.63 uA, tt

Gain at 0.63 uA over the gain at 10 uA, the figure that sets linearity_30db:

| source | dB |
|---|---|
| transistors, linearity bench (build/runs/linearity/spec/linearity/tt/run.log) | -1.544 |
| model, fitted parameters, LAG_NS at its default | -0.265 |
| model, LAG_NS = 0 ns | -0.263 |
| model, LAG_NS = 400 ns | -0.271 |

The model's static part (gains, offsets, the 1 uA standing currents, the pedestal) is fitted
to the transistors' DC sweeps within agree_ua, so what the model misses at 0.63 uA is dynamic.
The transistors lose 13.7% of the 0.63 uA tone more than the model, 0.086 uA of mean
output, which is 0.108 pC at each of the eight hand-overs of a tone period. The rows with
LAG_NS changed show that a lag taken alone hardly moves the figure, because the input that
still holds node A is then close to the new winner. The loss fits a fixed charge per hand-over
instead, whose share grows as the tone shrinks. One attempt on the transistors, the loser clamps
at twice their width so that a new winner climbs less, did not help (doc/design-notes.md, 30 dB
linearity). The model leaves the charge out, so its lin30_err_db is optimistic, and the row stays
a stretch row, missed on the transistors.

## Parameter sets

ff_hot:

```
`define KPM_PARAMS #(.GM_I(95.2276253), .XS_I(94.2497318), .GM_Q(95.2276252), .XS_Q(94.2497338), .A0(0.99690044), .O0(1.05634377), .A1(0.993272601), .O1(1.1190829), .A2(0.99690044), .O2(1.05634377), .A3(0.993272601), .O3(1.11908291), .A4(0.99690044), .O4(1.05634377), .A5(0.993272601), .O5(1.1190829), .A6(0.99690044), .O6(1.05634377), .A7(0.993272601), .O7(1.1190829), .W(0.000131061233), .G_CORE(0.9989562), .P_CORE(0.0087171829), .G_MIRROR(0.998552142), .P_MIRROR(2.31368659), .R_L_KOHM(35.7559978), .POLE_MHZ(0.905168017))
`define KPM_GM_I 95.2276253
```

ss_cold:

```
`define KPM_PARAMS #(.GM_I(83.8864226), .XS_I(110.635912), .GM_Q(83.8864226), .XS_Q(110.635912), .A0(0.980208451), .O0(0.968602303), .A1(0.975538705), .O1(0.987027825), .A2(0.980208451), .O2(0.968602303), .A3(0.975538705), .O3(0.987027825), .A4(0.980208451), .O4(0.968602303), .A5(0.975538705), .O5(0.987027825), .A6(0.980208451), .O6(0.968602303), .A7(0.975538705), .O7(0.987027825), .W(0.000131061233), .G_CORE(0.997741477), .P_CORE(0.000631491906), .G_MIRROR(0.994809533), .P_MIRROR(2.26831411), .R_L_KOHM(43.4953524), .POLE_MHZ(0.952208161))
`define KPM_GM_I 83.8864226
```

tt:

```
`define KPM_PARAMS #(.GM_I(88.7415768), .XS_I(104.788765), .GM_Q(88.7415768), .XS_Q(104.788766), .A0(0.995662743), .O0(0.99866472), .A1(0.991948478), .O1(1.04561534), .A2(0.995662743), .O2(0.99866472), .A3(0.991948478), .O3(1.04561534), .A4(0.995662743), .O4(0.99866472), .A5(0.991948478), .O5(1.04561534), .A6(0.995662743), .O6(0.99866472), .A7(0.991948478), .O7(1.04561534), .W(0.000131061233), .G_CORE(0.998534531), .P_CORE(0.0031576755), .G_MIRROR(0.996716204), .P_MIRROR(2.30007812), .R_L_KOHM(39.9463813), .POLE_MHZ(0.945309822))
`define KPM_GM_I 88.7415768
```
