* kpm_bias: cascoded mirror tree from one bench current; biases for the Gm, combiner, core and out mirror
* Ports: VDD VSS IREF PD PB NC PC VC1 VB1; IREF takes 10 uA and is itself the NMOS gate bus NB
* Operating point at tt, 1.8 V (benches/offsets.sp): NB 0.76 V, PB 0.52 V, NC 1.00 V, PC 0.43 V, VC1 0.89 V, VB1 1.56 V;
* at ss_cold VB1 is 1.60 V, 20 mV below VDD, short of the plan's 0.1 V
* Unit: NMOS W=2 L=2 and PMOS W=4 L=2 carry 5 uA; PD high parks every gate on its off rail
.subckt kpm_bias VDD VSS IREF PD PB NC PC VC1 VB1

* power-down inverter
XPDI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference diode: two units at 10 uA, so NB is the unit gate
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XNREFOFF IREF PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PB: unit PMOS diode fed by one NB unit
XNPB PB IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBOFF PB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NC: cascode-unit diode on 0.25 V (5 uA in 49 kohm), so an NB device under an NC cascode sees 0.25 V
XPNC NC PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNC NC NC NCS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNC NCS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
XNCOFF NC PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PC: the PMOS mirror image of NC
XRPC VDD PCS VSS sky130_fd_pr__res_high_po w=0.35 l=48
XPPC PC PC PCS VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPC PC IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCOFF PC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VC1: core cascode gate, 0.24 V (5 uA in 48 kohm) above a W=16 L=0.5 diode, so the M1 and Mc bottoms
* keep about 0.2 V of V_DS at a 10 uA winner
XPVC VC1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVC VC1 VC1 VCS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XRVC VCS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
XVCOFF VC1 PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB1: loser-clamp gate = v_win(0.63 uA) + V_GS of a clamp replica 20 times wider than M3.
* Ma and M2 replicas at 1.25 uA in twice the core width sit exactly at the 0.63 uA winner's v_win
XPVB VB1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3R VB1 VB1 R2 R2 sky130_fd_pr__nfet_01v8 W=40 L=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XN2R R2 R2 R1 R1 sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XNAR R1 R1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XVBOFF VB1 PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake-up: while PB is still high after PD falls, WK pulls PB down with about 50 uA.
* Detector: the PB unit copy beats a half-unit NB sink once PB has settled, WKB goes high, WK low.
XPWS WKB PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNWS WKB IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPWSOFF WKB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* WK = NOR(WKB, PD)
XPW1 WK1 WKB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPW2 WK PD WK1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNW1 WK WKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNW2 WK PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNWK PB WK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads (buses run to every block)
CWNB IREF VSS 50f
CWPB PB VSS 50f
CWNC NC VSS 30f
CWPC PC VSS 30f
CWVC VC1 VSS 20f
CWVB VB1 VSS 20f
.ends kpm_bias
