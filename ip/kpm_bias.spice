* kpm_bias: bias tree from IREF
.subckt kpm_bias VDD VSS IREF PD PB NC PC VC1 VB1

* power-down inverter
XPDI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference diode, two units
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XNREFOFF IREF PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PB diode
XNPB PB IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBOFF PB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NC diode
XPNC NC PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCOFF NC PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NC wake-up
* Four PB units charge NC, which holds about 5 pF of bus cascode gates, until a half-width copy of
* the NC diode beats a quarter PB unit.
XPNCW NCW PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XPNCS NC NCG NCW VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPNCR NCD PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNNCR NCD NC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPNCD NCD PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NCG = NAND(NCD, PDB)
XPNG1 NCG NCD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNG2 NCG PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNNG1 NCG NCD NG1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNNG2 NG1 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PC, fold cascode gate
* PC rests near VSS at ss_cold, which still leaves the loads their V_SD.
XRPC VDD PCS VSS sky130_fd_pr__res_high_po w=0.35 l=86
XPPC PC PC PCS VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPC PC IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCOFF PC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VC1, core cascode gate
XPVC VC1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVC VC1 VC1 VCS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XRVC VCS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
XVCOFF VC1 PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB1 from a winner-stack replica
XPVB VB1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3R VB1 VB1 R2 R2 sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=32 ad=9.28 as=9.57 pd=73.28 ps=75.57
XN2R R2 R2 R1 R1 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XNAR R1 R1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XVBOFF VB1 PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PB wake-up
XPWS WKB PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNWS WKB IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPWSOFF WKB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* WK = NOR(WKB, PD)
XPW1 WK1 WKB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPW2 WK PD WK1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNW1 WK WKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNW2 WK PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNWK PB WK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB1 wake-up
* The detector trips at 60% of the replica current, not more, because the replica's PMOS source runs
* near triode at ss_cold.
XPVBW VBW PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVBS VB1 VBG VBW VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPVBR1 VBR PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPVBR2 VBD PB VBR VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNVBR VBD R1 VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XPVBD VBD PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VBG = NAND(VBD, PDB)
XPVG1 VBG VBD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVG2 VBG PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNVG1 VBG VBD VG1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNVG2 VG1 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load until drawn
CWNB IREF VSS 50f
CWPB PB VSS 50f
CWNC NC VSS 30f
CWPC PC VSS 30f
CWVC VC1 VSS 20f
CWVB VB1 VSS 20f
.ends kpm_bias
