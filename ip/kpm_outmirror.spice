* kpm_outmirror: output mirror into R_L
.subckt kpm_outmirror VDD VSS INA NB PD OUT

* low-voltage cascode mirror, 1:1
XMD X1 INA VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMC X2 INA VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMDC INA VCP X1 VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMCC OUT VCP X2 VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* load resistor R_L
XRL OUT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=83.7

* cascode gate drop
* The cascode gates take their bias from node A through R_S, with no bias branch of their own. The
* drop is held to about 0.18 V so that the standing sink keeps some V_DS at ss_cold, where node A falls
* near 0.3 V.
XRS INA VCP VSS sky130_fd_pr__res_high_po w=0.35 l=79.3

* standing sink, half a unit
XMB1 NB1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 NB2 NB NB1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink power-down switch
XMS VCP PDB NB2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* node A pull-up
XMP INA PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PD inverter
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load until drawn
CWA INA VSS 10f
CWO OUT VSS 10f
CWP PDB VSS 10f
CWB NB2 VSS 10f
CWV VCP VSS 10f
CWX1 X1 VSS 5f
CWX2 X2 VSS 5f
.ends kpm_outmirror
