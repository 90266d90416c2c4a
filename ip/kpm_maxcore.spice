* kpm_maxcore: class-AB bidirectional 8-input current max after Karbkaew et al., section 2.2; OUTA sinks the max

* one cell per input
.subckt kpm_maxcell VDD VSS IN VA VB1 VC1 VCM S5
* M1 and its cascode on VC1, so the winner's M1 and Mc see the same V_DS
* W=24 keeps v_win(25 uA) low enough for the P driver at ss_cold
XM1 D1 VA VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XM1C IN VC1 D1 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* M2 follower in the shared isolated well on VA
XM2 VDD IN VA VA sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=32 ad=9.28 as=9.57 pd=73.28 ps=75.57

* M3 loser clamp, isolated well with its body on IN
* Wide, so a loser 10 uA down still sits high enough for its driver's N cascode at ff_hot; wider still
* brings the losers too close to a min-mode winner
XM3 VDD VB1 IN IN sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* M4 limiter, half a VCM diode
* W10/L0.6 for matching: at zero tone the limiters carry a little current, and their spread adds to the
* pedestal. The nine limiter gates set the VCM pole of the minimum loop, which the 2:1 diode keeps clear.
* The cascode, gate on VSS, holds every limiter drain one V_SG above VSS, so Md matches the winning M4
* whatever node A and IN do.
XM4 X4 VCM VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4C IN VSS X4 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* M5 selector in the shared isolated well on S5
XM5 VDD IN S5 S5 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends kpm_maxcell

.subckt kpm_maxcore VDD VSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 VB1 VC1 NB OUTA
XC0 VDD VSS IN0 VA VB1 VC1 VCM S5 kpm_maxcell
XC1 VDD VSS IN1 VA VB1 VC1 VCM S5 kpm_maxcell
XC2 VDD VSS IN2 VA VB1 VC1 VCM S5 kpm_maxcell
XC3 VDD VSS IN3 VA VB1 VC1 VCM S5 kpm_maxcell
XC4 VDD VSS IN4 VA VB1 VC1 VCM S5 kpm_maxcell
XC5 VDD VSS IN5 VA VB1 VC1 VCM S5 kpm_maxcell
XC6 VDD VSS IN6 VA VB1 VC1 VCM S5 kpm_maxcell
XC7 VDD VSS IN7 VA VB1 VC1 VCM S5 kpm_maxcell

* Ma diode, two M1 units: the winner's M2 and Ma run at twice the M1 current
XMA0 VA VA VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XMA1 VA VA VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* Mc and its cascode
XMC DC VA VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XMCC OUTA VC1 DC VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* Md and its cascode, a copy of the limiters into node A
XMD XD VCM VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMDC OUTA VSS XD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* limiter bias: the selector steers IB2 between the highest input and VR; the part steered through M5R
* feeds the VCM diode, so every limiter current is bounded by IB2
* M5R is four M5 wide, so S5 keeps the tail above its V_dsat at 20 uA of min mode at ff_hot. The VCM diode
* is two limiters wide: each limiter carries half the steered current, which halves the minimum loop's gain.
XM5R VCM VR S5 S5 sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=73.28 ps=83.44
XMP VCM VCM VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.6 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* IB2 = 60 uA from a low-overdrive diode, so the tail keeps its current with S5 near 0.1 V at ff_hot;
* min mode at -FS steers 40 uA of it
XTP TN RP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN TN TN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XIB2 S5 TN VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=1 nf=24 ad=13.92 as=15.08 pd=109.92 ps=120.08

* VR: replica of the winner stack (Ma, M2) at a small fraction of a 0.63 uA winner's density
* XRS sets the replica current. Less of it softens min mode near a tie at ff_hot (0.44 uA of error 1 uA from
* the tie at W=0.42); more raises the limiter's standing current in max mode.
XRB RP NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP RP RP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS VR RP VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=16 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XR2 VR VR RA RA sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XRA RA RA VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* VR decoupling, about 0.5 pF of gate
* VR is fed with well under 0.1 uA; without this M5R's gate-source capacitance drags it along with S5,
* which cost the minimum loop about 10 deg of phase margin.
XCR VSS VR VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VB1 decoupling, about 0.13 pF of gate
* VB1 comes from a replica fed with about 0.1 uA. The clamps are followers off this node, and with it left
* high-impedance the min-mode losers ring with it near 5 MHz at ss_cold.
XCB VSS VB1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends kpm_maxcore
