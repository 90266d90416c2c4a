* kpm_maxcore: class-AB current max of eight inputs, after Karbkaew et al., section 2.2

.subckt kpm_maxcell VDD VSS IN VA VB1 VC1 VCM S5 VRF

* M1 and cascode
XM1 D1 VA VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XM1C X VC1 D1 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* M6 and M7 steer the M1 current
* A loser's M1 current comes from VDD through M7 rather than out of its node, so the node falls only as
* far as its deficit asks and, near a crossing, stays just below the winner instead of on the M3 clamp. M6 is kept narrow, so its V_GS grows with
* the current about as much as the M5 selector's does and the steering follows the amplitude.
XM6 IN IN X X sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM7 VDD VRF X X sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* M2 follower, shared well on VA
XM2 VDD IN VA VA sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=32 ad=9.28 as=9.57 pd=73.28 ps=75.57

* M3 loser clamp, well on IN
* W=20 is a compromise. A narrower clamp lets a loser 10 uA down fall too low for its driver's N
* cascode at ff_hot, and a wider one brings the losers too close to a min-mode winner.
XM3 VDD VB1 IN IN sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* M4 limiter and cascode
* The cascode gate is tied to VSS, which holds every limiter drain one V_SG above VSS, so Md matches
* the winning M4 whatever node A and IN do.
XM4 X4 VCM VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4C IN VSS X4 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* M5 selector, shared well on S5
XM5 VDD IN S5 S5 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends kpm_maxcell

.subckt kpm_maxcore VDD VSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 VB1 VC1 NB OUTA

* one cell per input
XC0 VDD VSS IN0 VA VB1 VC1 VCM S5 VRF kpm_maxcell
XC1 VDD VSS IN1 VA VB1 VC1 VCM S5 VRF kpm_maxcell
XC2 VDD VSS IN2 VA VB1 VC1 VCM S5 VRF kpm_maxcell
XC3 VDD VSS IN3 VA VB1 VC1 VCM S5 VRF kpm_maxcell
XC4 VDD VSS IN4 VA VB1 VC1 VCM S5 VRF kpm_maxcell
XC5 VDD VSS IN5 VA VB1 VC1 VCM S5 VRF kpm_maxcell
XC6 VDD VSS IN6 VA VB1 VC1 VCM S5 VRF kpm_maxcell
XC7 VDD VSS IN7 VA VB1 VC1 VCM S5 VRF kpm_maxcell

* Ma diode, two M1 units
XMA0 VA VA VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XMA1 VA VA VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* Mc and cascode
XMC DC VA VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XMCC OUTA VC1 DC VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* Md, limiter copy into node A
XMD XD VCM VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMDC OUTA VSS XD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* limiter bias
XM5R VCM VR S5 S5 sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=73.28 ps=83.44
XMP VCM VCM VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.6 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* IB2 tail, 60 uA
XTP TN RP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN TN TN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XIB2 S5 TN VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=1 nf=24 ad=13.92 as=15.08 pd=109.92 ps=120.08

* VR replica of Ma and M2
* XRS sets the replica current as a compromise, because less softens min mode near a tie at ff_hot
* and more raises the limiters' standing current in max mode.
XRB RP NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP RP RP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS VR RP VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=16 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XR2 VR VR RA RA sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XRA RA RA VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* VR decoupling
* VR is fed with well under 0.1 uA, so without this capacitor the gate-source capacitance of M5R
* drags it along with S5 and costs the minimum loop phase margin.
XCR VSS VR VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VRF, steering level from S5
* MF runs far below threshold, a replica of an M7 near its edge of conduction, so VRF tracks the corner and
* the temperature like the M7 gates do. Its current is a copy of the M1 current, which lowers VRF at an
* 8-way tie at small amplitudes and raises it for a hand-over at 20 uA. Its gate capacitance to S5 lets
* VRF follow the selector.
XFC FD VA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFD FD FD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFS VRF FD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMF VRF VRF S5 S5 sky130_fd_pr__nfet_01v8 W=128 L=0.5 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86

* VB1 decoupling
* The clamps follow VB1, which is fed with about 0.1 uA. Left at high impedance, it lets the min-mode
* losers ring at ss_cold.
XCB VSS VB1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends kpm_maxcore
