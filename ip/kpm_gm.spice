* kpm_gm: I/Q transconductor; differential input voltage -> bus currents S +- x/2 on GNP/GNM (N) and GPP/GPM (P).
* Ports: VDD VSS INP INN NB PB NC PC GNP GNM GPP GPM   (inputs, kpm_bias gates -> gate buses to kpm_combiner)
* Operating point at tt, 1.8 V, zero input, input CM 1.40 V (bench gm_window): tail T 0.45 V, pair sources
*   0.64 V, fold nodes D1/D2 1.45 V, GNP/GNM 0.63 V, GPP/GPM 0.70 V; S = 14.5 uA, I_DD 107 uA.
* Input common mode 1.40 V, from the pair's needs, not VDD/2: tail V_DS (V_dsat 0.18 V + margin + ~0.12 V of
*   ss_cold V_T rise) + I_T/2 * R_S/2 (0.20 V) + V_GS(pair, with body effect, 0.76 V). Window at tt: 1.30..1.50 V
*   checked (every device V_DS - V_dsat >= 73 mV over +-1.25 FS); the top is far, the pair stays saturated to ~VDD.
* Gm = 84 uA/V at tt: x = 20 uA (FS) at 0.24 V differential peak; x = Gm*(V(INP)-V(INN)).
*   1/Gm = n*R_S/2 + 1/gm(pair): the body effect (n ~1.3) scales R_S/2 (no isolated well).
* Current budget at tt (I_DD 107 uA of <= 150): two PB loads 2 x 39 uA, which carry the tail (50 uA, 10 units)
*   and fold 2 x S into GNP/GNM; N->P copies 2 x S into GPP/GPM. The plan's 80 uA assumed a smaller S.
* Budget rows it serves: linearity (compression 0.17 dB at 1.25 FS), settling (bus poles 12.9 MHz at zero,
*   2.9 MHz on a bus at its least current, 2.5 uA), power; offset (R6): the offsets bench finds 0.17 to 1.04 uA
*   at the core inputs over 10 samples, over its budget
* Kit devices only: nfet_01v8, pfet_01v8, res_high_po; no m= on subcircuits; junction areas given.
.subckt kpm_gm VDD VSS INP INN NB PB NC PC GNP GNM GPP GPM

* ---- input pair, degenerated; ONE tail at the centre tap of R_S so tail mismatch is common mode (R6)
* pair: wide (W/L 40/1) so it sits near weak inversion at 25 uA: 1/gm ~2.5 kohm << n*R_S/2, which sets Gm
* and keeps compression at x = 25 uA (sides 37.5/12.5 uA) at 0.17 dB; W*L = 40 um^2 for V_T offset
XM1 D1 INP SP VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XM2 D2 INN SN VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
* R_S/2 = ~7.8 kohm each half (1.41 um wide for matching, 24 squares + heads): n*R_S/2 + 1/gm = 1/Gm ~12 kohm;
* the drop I_T/2 * R_S/2 ~0.20 V is the price in input common mode
XR1 SP T VSS sky130_fd_pr__res_high_po w=1.41 l=33.5
XR2 SN T VSS sky130_fd_pr__res_high_po w=1.41 l=33.5
* tail: 10 NB units = 50 uA; I_T/2 = 25 uA > x/2 = 12.5 uA at 1.25 FS with room; uncascoded (R3) so the
* input CM window keeps one V_DS less; L=2 as the NB unit
XM3 T NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* ---- PMOS current-source loads (no PMOS diode above the pair, R3): 8 PB units = 40 uA = I_T/2 + S
XM4 D1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM5 D2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* fold cascodes on PC: 16 PC units for S = 15 uA (1 uA a unit, 1.7 at S + 1.25 FS/2 = 27.5 uA), i.e. below the
* 5 uA of the PC reference, so V_SG is lower and the loads keep V_SD 0.35 V at zero, >= V_dsat (0.24) + 73 mV
* at 27.5 uA (3 units gave -29 mV); D1 (INP side) folds S - x/2 into GNM, D2 folds S + x/2 into GNP
XM6 GNM PC D1 VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XM7 GNP PC D2 VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* ---- N bus diodes: NMOS low-voltage-cascode diodes, sizes fixed by the bus convention (17 unit fingers)
XM8 NGP GNP VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XM9 GNP NC NGP VSS sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XM10 NGM GNM VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XM11 GNM NC NGM VSS sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22

* ---- unity N->P copies: same unit and cascode as the diode, common centroid with it (ABBA with XM8/XM10),
* so copy error is a V_T/σ term only; GNP copy feeds GPP (S + x/2), GNM copy feeds GPM (S - x/2)
XM12 NCP GNP VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XM13 GPP NC NCP VSS sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XM14 NCM GNM VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XM15 GPM NC NCM VSS sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22

* ---- P bus diodes: PMOS low-voltage-cascode diodes, sizes fixed by the bus convention (17 unit fingers)
XM16 PGP GPP VDD VDD sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XM17 GPP PC PGP VDD sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XM18 PGM GPM VDD VDD sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XM19 GPM PC PGM VDD sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22

* estimated wire load until the block is drawn (0.1 fF/um): buses ~200 um to the combiner, inner nets ~50 um
CW1 GNP VSS 20f
CW2 GNM VSS 20f
CW3 GPP VSS 20f
CW4 GPM VSS 20f
CW5 D1 VSS 5f
CW6 D2 VSS 5f
CW7 T VSS 5f
.ends kpm_gm
