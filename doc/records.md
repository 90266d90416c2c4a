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
| ff_hot | 0.492 | 1.78 MISSED | 0.482 | 890 |
| ss_cold | 0.0486 | 0.113 | 0.0476 | 860 |
| tt | 0.199 | 0.763 | 0.198 | 860 |
| tt, LAG_NS 0 | 0.198 | 0.758 | 0.197 | 860 |
| tt, LAG_NS 400 | 0.204 | 0.784 | 0.204 | 860 |

Step means of i_out (uA) at each amplitude:

| corner | 0 | 0.63 | 1.1 | 2 | 3.6 | 6.3 | 10 | 20 |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 3.529 | 4.015 | 4.459 | 5.321 | 6.862 | 9.462 | 13.01 | 22.48 |
| ss_cold | 3.239 | 3.822 | 4.265 | 5.112 | 6.618 | 9.156 | 12.63 | 21.91 |
| tt | 3.369 | 3.918 | 4.367 | 5.23 | 6.765 | 9.354 | 12.89 | 22.35 |
| tt, LAG_NS 0 | 3.369 | 3.922 | 4.374 | 5.243 | 6.788 | 9.393 | 12.95 | 22.47 |
| tt, LAG_NS 400 | 3.369 | 3.903 | 4.341 | 5.182 | 6.678 | 9.201 | 12.65 | 21.86 |

## The 30 dB stretch row at 0.63 uA, tt

Gain at 0.63 uA over the gain at 10 uA, the figure that sets linearity_30db:

| source | dB |
|---|---|
| transistors, linearity bench (build/runs/linearity/spec/linearity/tt/run.log) | -1.616 |
| model, fitted parameters, LAG_NS at its default | -0.763 |
| model, LAG_NS = 0 ns | -0.758 |
| model, LAG_NS = 400 ns | -0.784 |

The model's static part (gains, offsets, the 1 uA standing currents, the pedestal) is fitted
to the transistors' DC sweeps within agree_ua, so what the model misses at 0.63 uA is dynamic.
The transistors lose 9.3% of the 0.63 uA tone more than the model, 0.059 uA of mean
output, which is 0.074 pC at each of the eight hand-overs of a tone period. The rows with
LAG_NS changed show that a lag taken alone hardly moves the figure, because the input that
still holds node A is then close to the new winner. The loss fits a fixed charge per hand-over
instead, whose share grows as the tone shrinks. One attempt on the transistors, the loser clamps
at twice their width so that a new winner climbs less, did not help (doc/design-notes.md, 30 dB
linearity). The model leaves the charge out, so its lin30_err_db is optimistic, and the row stays
a stretch row, missed on the transistors.

## Parameter sets

ff_hot:

```
`define KPM_PARAMS #(.GM_I(95.2306366), .XS_I(94.1305378), .GM_Q(95.2306417), .XS_Q(94.1304288), .A0(0.99685799), .O0(1.05199083), .A1(0.993186652), .O1(1.11455793), .A2(0.996827578), .O2(1.05258292), .A3(0.993186823), .O3(1.11455456), .A4(0.996796601), .O4(1.05566334), .A5(0.993172022), .O5(1.11746221), .A6(0.996796609), .O6(1.0556632), .A7(0.993172025), .O7(1.11746215), .W(0.0666650196), .G_CORE(1.00395095), .P_CORE(-0.0190442531), .G_MIRROR(0.998511417), .P_MIRROR(2.31407336), .R_L_KOHM(35.7559978), .POLE_MHZ(0.904469189))
`define KPM_GM_I 95.2306366
```

ss_cold:

```
`define KPM_PARAMS #(.GM_I(83.890772), .XS_I(110.198116), .GM_Q(83.8909647), .XS_Q(110.18852), .A0(0.979947305), .O0(0.9612147), .A1(0.975334946), .O1(0.978592386), .A2(0.979952175), .O2(0.961118221), .A3(0.975335238), .O3(0.978587275), .A4(0.979855316), .O4(0.9650514), .A5(0.975265115), .O5(0.981232684), .A6(0.979855321), .O6(0.965051311), .A7(0.975265117), .O7(0.981232634), .W(0.000131061233), .G_CORE(1.00000215), .P_CORE(-0.00596265403), .G_MIRROR(0.994793675), .P_MIRROR(2.26844361), .R_L_KOHM(43.4953524), .POLE_MHZ(0.948272883))
`define KPM_GM_I 83.890772
```

tt:

```
`define KPM_PARAMS #(.GM_I(88.7442554), .XS_I(104.60459), .GM_Q(88.7442554), .XS_Q(104.60459), .A0(0.995617421), .O0(0.993632407), .A1(0.991880303), .O1(1.04030669), .A2(0.995617421), .O2(0.993632401), .A3(0.991854572), .O3(1.04077987), .A4(0.995549677), .O4(0.997117554), .A5(0.991867309), .O5(1.0429471), .A6(0.995549682), .O6(0.997117462), .A7(0.991867311), .O7(1.04294706), .W(0.0247711241), .G_CORE(1.00167768), .P_CORE(-0.00959760511), .G_MIRROR(0.996685538), .P_MIRROR(2.30038369), .R_L_KOHM(39.9463813), .POLE_MHZ(0.942417345))
`define KPM_GM_I 88.7442554
```
