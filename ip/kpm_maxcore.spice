* kpm_maxcore: class-AB bidirectional 8-input current max with its minimum cell (OUTA sinks the max)
* Ports: VDD VSS IN0..IN7 VB1 VC1 NB OUTA; NB replaces the plan's IB2 port (IB2 is an NB copy here)
* Operating point at tt, 1.8 V, 10 uA winner: v_win 1.19 V, v_a 0.59 V, losers clamped near 0.75 V, VCM 0.6 V
* Ported from "Bi-directional Multiple-Input Maximum Circuit in Current-mode" (Karbkaew et al.), section 2.2
* Kit devices only; "iso" marks an NMOS in an isolated p-well over deep n-well, body tied to its source

* one max cell per input
.subckt kpm_maxcell VDD VSS IN VA VB1 VC1 VCM
* M1: copies v_a onto the input; Ma's width so v_win(25 uA) stays low (weak inversion)
XM1 D1 VA VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* M1 cascode on VC1: winner M1 and Mc see the same V_DS
XM1C IN VC1 D1 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* M2 follower, iso: no body effect on the winner stack
XM2 VDD IN VA VA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* M3 loser clamp, iso: narrow so its V_GS at a few uA sits well above the replica's in kpm_bias
XM3 VDD VB1 IN IN sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M4 limiter: long and narrow, so its class-AB standing current stays below 1 uA with a positive max
XM4 IN VCM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* M5 source-coupled min selector, iso: wide for a small V_GS, so VCM sits high
XM5 VDD IN VCM VCM sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* dominant pole at the input: with it the max loop keeps 53 deg or more of phase margin against the v_a pole
XCC IN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* estimated wire load of the input node
CW IN VSS 10f
.ends kpm_maxcell

.subckt kpm_maxcore VDD VSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 VB1 VC1 NB OUTA
XC0 VDD VSS IN0 VA VB1 VC1 VCM kpm_maxcell
XC1 VDD VSS IN1 VA VB1 VC1 VCM kpm_maxcell
XC2 VDD VSS IN2 VA VB1 VC1 VCM kpm_maxcell
XC3 VDD VSS IN3 VA VB1 VC1 VCM kpm_maxcell
XC4 VDD VSS IN4 VA VB1 VC1 VCM kpm_maxcell
XC5 VDD VSS IN5 VA VB1 VC1 VCM kpm_maxcell
XC6 VDD VSS IN6 VA VB1 VC1 VCM kpm_maxcell
XC7 VDD VSS IN7 VA VB1 VC1 VCM kpm_maxcell

* Ma diode, same unit as M1
XMA VA VA VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* Mc and its cascode: matched to M1 and its cascode
XMC DC VA VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMCC OUTA VC1 DC VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* Md: copy of the M4 limiters into node A
XMD OUTA VCM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IB2 = 10 uA: sets gm5 for the min loop's pole at VCM
XIB2 VCM NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* estimated wire loads
CWA VA VSS 20f
CWM VCM VSS 20f
CWO OUTA VSS 10f
.ends kpm_maxcore
