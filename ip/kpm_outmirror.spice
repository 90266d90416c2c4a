* kpm_outmirror: output mirror of kokphasemax; supplies node A (the max core's output) and copies i_out 1:1 into R_L.
* Ports: VDD VSS INA NB PD OUT   (NB, the bias convention's 5 uA NMOS gate, replaces the plan's IBO port:
*        the 2.5 uA standing sink is made here from NB; PD high = power down, inverter inside)
* Operating point at tt, 1.8 V, i_out = 10 uA: INA 0.74 V, VCP 0.56 V, X1 = X2 1.62 V, OUT 0.49 V, 24.5 uA
* from VDD; INA 0.675 V at i_out = 25 uA (plan: >= 0.55 V). Budget rows it serves: static_error (gain 0.998),
* linearity, settling, power (45 uA at FS), startup (PD, inverter inside).
* Kit devices only: nfet_01v8, pfet_01v8, res_high_po; no m= on subcircuits; junction areas given
* (diffusion 0.29 um beyond each finger, shared between fingers).
.subckt kpm_outmirror VDD VSS INA NB PD OUT
* low-voltage cascode mirror: node A sits one V_SG below VDD, as with a plain diode, while the cascodes hold
* diode and copy at the same V_SD (X1 = X2), so R_L's swing does not reach the copy ratio (gain error)
* bottom devices: wide for moderate inversion, so V_SG stays near |V_T| and INA >= 0.55 V at 27.5 uA;
* L=1 for matching and lambda against gate capacitance (mirror pole gm/C_A well above 20 MHz at 10 uA)
XMD X1 INA VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* copy 1:1: same W, L, nf as XMD, drawn interleaved with it (common centroid)
XMC X2 INA VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* cascodes on VCP: L=0.5 and half width, same W/L as XMD, so V_SG(cascode) tracks V_SG(XMD) and
* X1 = X2 = VDD - (INA - VCP) nearly; their gates are off node A, so they add little to C_A
XMDC INA VCP X1 VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMCC OUT VCP X2 VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* R_L: 0.69 um wide high-po, 409 ohm head + 325 ohm/sq body -> 40.0 kohm, OUT 0.89 V at 20 uA plus pedestal;
* with C_L = 1 pF the output pole is about 40 ns
XRL OUT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=83.7
* VCP = INA - IBO x R_S: the standing sink's 2.3 uA through R_S (0.35 um high-po, 717 ohm head + 997 ohm/um,
* 80 kohm) sets the cascode gates about 0.18 V below node A, so V_SD(XMD) = V_SD(XMC) stays near 0.17 V
* (V_dsat 0.1 V) at every current, with no bias branch of its own; 0.18 V, not more, so the IBO sink keeps
* some V_DS at ss_cold, where node A falls near 0.3 V (R_S x C(VCP) about 15 ns)
XRS INA VCP VSS sky130_fd_pr__res_high_po w=0.35 l=79.3
* IBO standing sink: two NB unit devices in series act as one W=2 L=4 device on NB (half the unit's 5 uA;
* 2.3 uA at tt); keeps the diode live at zero input and holds the budget 2 x (20 + 2.3) = 45 uA at FS
XMB1 NB1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 NB2 NB NB1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down switch in series with IBO: on (triode, a few mV) while PDB is high, open in power down
XMS VCP PDB NB2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power down: pulls node A, the shared gate of XMD and XMC, to VDD; minimum width, L=0.5 for low leakage
XMP INA PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PD inverter: L=0.5 keeps its leakage far below the 10 nA power-down budget; static, no current at 0/VDD levels
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads until the block is drawn (about 10 fF a net)
CWA INA VSS 10f
CWO OUT VSS 10f
CWP PDB VSS 10f
CWB NB2 VSS 10f
CWV VCP VSS 10f
CWX1 X1 VSS 5f
CWX2 X2 VSS 5f
.ends kpm_outmirror
