* kpm_combiner: phase combiner; forms the eight core inputs IN0..IN7 = A cos(phi - k*45deg) from the I and Q gate buses.
* Ports: VDD VSS GNPI GNMI GPPI GPMI GNPQ GNMQ GPPQ GPMQ NC PC IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7
*   (buses and cascode gates in -> eight core-input currents out; positive current flows INTO the core input)
* Each output = sum of cascoded P copies (source into INk) minus sum of cascoded N copies (sink from INk).
* All eight outputs use the same unit output device (R5): N unit nfet W=2 L=2 per finger under nfet W=2 L=0.5
* on NC; P unit pfet W=4 L=2 per finger under pfet W=4 L=0.5 on PC; the same unit and cascode density as the
* kpm_gm bus diodes, so each copy's V_DS matches its diode and the ratio is set by finger count alone.
* Axes (IN0, IN2, IN4, IN6): 17 fingers from one bus a side, gain 1. Diagonals (IN1, IN3, IN5, IN7): 12 fingers from
* each of two buses a side, 12/17 = 0.7059 (1/sqrt2 - 0.2%); their two bottoms share one 24-finger cascode.
* Standing current at x = 0: 15 uA per axis side, 2*(12/17)*15 = 21.2 uA per diagonal side; 145 uA from VDD.
* Node window of INk at tt: 0.55 V (clamped loser, N copies) to 1.25 V (winner, P copies). NC/PC hold a 5 uA unit
* at 0.25 V; the buses run 0.88 uA per unit, so copy bottoms sit at V_DS 0.32 V (N), V_SD 0.33 V (P).
* Operating point at tt, 1.8 V, x = 0, INk held at 1.0 V (benches/combiner.sp): NC 1.007 V, PC 0.423 V,
* GNP/GNM 0.635 V, GPP/GPM 0.693 V; least V_DS - V_dsat 108 mV (P cascode, 5 uA copy, INk at 1.25 V).
* At 1.62 V the P cascodes lose saturation at INk = 1.25 V (-48 mV at tt models); PC then needs to sit lower.
* Kit devices only (nfet_01v8, pfet_01v8); no m=; junction areas from the finger count (0.29 um diffusion).
* Budget rows served: static_error (r_out), linearity_mismatch (offsets, R6), ripple (ratio of k).
.subckt kpm_combiner VDD VSS GNPI GNMI GPPI GPMI GNPQ GNMQ GPPQ GPMQ NC PC IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7

* ---- IN0 = +x_I : P from GPPI x17, N from GNMI x17 ----------------------------------------------------------
* axis P copy: 17 fingers = the bus diode (gain 1); L=2 as the diode, so lambda and V_T track it
XP0 p0 GPPI VDD VDD sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
* its cascode: same 17 fingers and density as the bus cascode, so the bottom's V_SD equals the diode's
XPC0 IN0 PC p0 VDD sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
* axis N copy: 17 fingers of the GNM diode (gain 1)
XN0 n0 GNMI VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XNC0 IN0 NC n0 VSS sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22

* ---- IN1 = +(x_I + x_Q)/sqrt2 : P from GPPI x12 + GPPQ x12, N from GNMI x12 + GNMQ x12 -------------------------
* diagonal P copies: 12 of 17 fingers from each bus (0.7059); one shared 24-finger cascode keeps the unit density
XP1a p1 GPPI VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XP1b p1 GPPQ VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XPC1 IN1 PC p1 VDD sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
* diagonal N copies: 12 of 17 fingers from each bus, shared 24-finger cascode
XN1a n1 GNMI VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XN1b n1 GNMQ VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XNC1 IN1 NC n1 VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

* ---- IN2 = +x_Q : P from GPPQ x17, N from GNMQ x17 (same devices as IN0) --------------------------------------
XP2 p2 GPPQ VDD VDD sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XPC2 IN2 PC p2 VDD sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XN2 n2 GNMQ VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XNC2 IN2 NC n2 VSS sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22

* ---- IN3 = (x_Q - x_I)/sqrt2 : P from GPPQ x12 + GPMI x12, N from GNMQ x12 + GNPI x12 (same devices as IN1) ----
XP3a p3 GPPQ VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XP3b p3 GPMI VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XPC3 IN3 PC p3 VDD sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
XN3a n3 GNMQ VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XN3b n3 GNPI VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XNC3 IN3 NC n3 VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

* ---- IN4 = -x_I : P from GPMI x17, N from GNPI x17 ------------------------------------------------------------
XP4 p4 GPMI VDD VDD sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XPC4 IN4 PC p4 VDD sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XN4 n4 GNPI VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XNC4 IN4 NC n4 VSS sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22

* ---- IN5 = -(x_I + x_Q)/sqrt2 : P from GPMI x12 + GPMQ x12, N from GNPI x12 + GNPQ x12 ------------------------
XP5a p5 GPMI VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XP5b p5 GPMQ VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XPC5 IN5 PC p5 VDD sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
XN5a n5 GNPI VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XN5b n5 GNPQ VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XNC5 IN5 NC n5 VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

* ---- IN6 = -x_Q : P from GPMQ x17, N from GNPQ x17 ------------------------------------------------------------
XP6 p6 GPMQ VDD VDD sky130_fd_pr__pfet_01v8 W=68 L=2 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XPC6 IN6 PC p6 VDD sky130_fd_pr__pfet_01v8 W=68 L=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XN6 n6 GNPQ VSS VSS sky130_fd_pr__nfet_01v8 W=34 L=2 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XNC6 IN6 NC n6 VSS sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22

* ---- IN7 = (x_I - x_Q)/sqrt2 : P from GPPI x12 + GPMQ x12, N from GNMI x12 + GNPQ x12 --------------------------
XP7a p7 GPPI VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XP7b p7 GPMQ VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XPC7 IN7 PC p7 VDD sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
XN7a n7 GNMI VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XN7b n7 GNPQ VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XNC7 IN7 NC n7 VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

* ---- estimated wire loads until the block is drawn (0.1 fF/um of route) ---------------------------------------
* each output runs about 100 um to its core cell
CW0 IN0 VSS 10f
CW1 IN1 VSS 10f
CW2 IN2 VSS 10f
CW3 IN3 VSS 10f
CW4 IN4 VSS 10f
CW5 IN5 VSS 10f
CW6 IN6 VSS 10f
CW7 IN7 VSS 10f
* each bus runs about 200 um from kpm_gm across the copy array
CWB1 GNPI VSS 20f
CWB2 GNMI VSS 20f
CWB3 GPPI VSS 20f
CWB4 GPMI VSS 20f
CWB5 GNPQ VSS 20f
CWB6 GNMQ VSS 20f
CWB7 GPPQ VSS 20f
CWB8 GPMQ VSS 20f
.ends kpm_combiner
