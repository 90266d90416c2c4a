* kpm_combiner: phase combiner into the eight core inputs
.subckt kpm_combiner VDD VSS GNPI GNMI GPPI GPMI GNPQ GNMQ GPPQ GPMQ NC PB PD IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7

* IN0 = +I
* The P copies are left uncascoded with L=8, because a winning input leaves them only about 0.28 V
* at ss_cold.
XP0 IN0 GPPI VDD VDD sky130_fd_pr__pfet_01v8 W=238 L=8 nf=17 ad=36.54 as=36.54 pd=257.22 ps=257.22
XN0 n0 GNMI VSS VSS sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XNC0 IN0 NC n0 VSS sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22

* IN1 = +(I+Q)/sqrt2
* Twelve of the seventeen unit fingers from each bus give 0.7059, 0.17% below 1/sqrt2.
XP1a IN1 GPPI VDD VDD sky130_fd_pr__pfet_01v8 W=168 L=8 nf=12 ad=28.42 as=28.42 pd=200.06 ps=200.06
XP1b IN1 GPPQ VDD VDD sky130_fd_pr__pfet_01v8 W=168 L=8 nf=12 ad=28.42 as=28.42 pd=200.06 ps=200.06
XN1a n1 GNMI VSS VSS sky130_fd_pr__nfet_01v8 W=54 L=12 nf=12 ad=9.135 as=9.135 pd=67.06 ps=67.06
XN1b n1 GNMQ VSS VSS sky130_fd_pr__nfet_01v8 W=54 L=12 nf=12 ad=9.135 as=9.135 pd=67.06 ps=67.06
XNC1 IN1 NC n1 VSS sky130_fd_pr__nfet_01v8 W=108 L=0.5 nf=24 ad=16.965 as=16.965 pd=124.54 ps=124.54

* IN2 = +Q
XP2 IN2 GPPQ VDD VDD sky130_fd_pr__pfet_01v8 W=238 L=8 nf=17 ad=36.54 as=36.54 pd=257.22 ps=257.22
XN2 n2 GNMQ VSS VSS sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XNC2 IN2 NC n2 VSS sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22

* IN3 = (Q-I)/sqrt2
XP3a IN3 GPPQ VDD VDD sky130_fd_pr__pfet_01v8 W=168 L=8 nf=12 ad=28.42 as=28.42 pd=200.06 ps=200.06
XP3b IN3 GPMI VDD VDD sky130_fd_pr__pfet_01v8 W=168 L=8 nf=12 ad=28.42 as=28.42 pd=200.06 ps=200.06
XN3a n3 GNMQ VSS VSS sky130_fd_pr__nfet_01v8 W=54 L=12 nf=12 ad=9.135 as=9.135 pd=67.06 ps=67.06
XN3b n3 GNPI VSS VSS sky130_fd_pr__nfet_01v8 W=54 L=12 nf=12 ad=9.135 as=9.135 pd=67.06 ps=67.06
XNC3 IN3 NC n3 VSS sky130_fd_pr__nfet_01v8 W=108 L=0.5 nf=24 ad=16.965 as=16.965 pd=124.54 ps=124.54

* IN4 = -I
XP4 IN4 GPMI VDD VDD sky130_fd_pr__pfet_01v8 W=238 L=8 nf=17 ad=36.54 as=36.54 pd=257.22 ps=257.22
XN4 n4 GNPI VSS VSS sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XNC4 IN4 NC n4 VSS sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22

* IN5 = -(I+Q)/sqrt2
XP5a IN5 GPMI VDD VDD sky130_fd_pr__pfet_01v8 W=168 L=8 nf=12 ad=28.42 as=28.42 pd=200.06 ps=200.06
XP5b IN5 GPMQ VDD VDD sky130_fd_pr__pfet_01v8 W=168 L=8 nf=12 ad=28.42 as=28.42 pd=200.06 ps=200.06
XN5a n5 GNPI VSS VSS sky130_fd_pr__nfet_01v8 W=54 L=12 nf=12 ad=9.135 as=9.135 pd=67.06 ps=67.06
XN5b n5 GNPQ VSS VSS sky130_fd_pr__nfet_01v8 W=54 L=12 nf=12 ad=9.135 as=9.135 pd=67.06 ps=67.06
XNC5 IN5 NC n5 VSS sky130_fd_pr__nfet_01v8 W=108 L=0.5 nf=24 ad=16.965 as=16.965 pd=124.54 ps=124.54

* IN6 = -Q
XP6 IN6 GPMQ VDD VDD sky130_fd_pr__pfet_01v8 W=238 L=8 nf=17 ad=36.54 as=36.54 pd=257.22 ps=257.22
XN6 n6 GNPQ VSS VSS sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XNC6 IN6 NC n6 VSS sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22

* IN7 = (I-Q)/sqrt2
XP7a IN7 GPPI VDD VDD sky130_fd_pr__pfet_01v8 W=168 L=8 nf=12 ad=28.42 as=28.42 pd=200.06 ps=200.06
XP7b IN7 GPMQ VDD VDD sky130_fd_pr__pfet_01v8 W=168 L=8 nf=12 ad=28.42 as=28.42 pd=200.06 ps=200.06
XN7a n7 GNMI VSS VSS sky130_fd_pr__nfet_01v8 W=54 L=12 nf=12 ad=9.135 as=9.135 pd=67.06 ps=67.06
XN7b n7 GNPQ VSS VSS sky130_fd_pr__nfet_01v8 W=54 L=12 nf=12 ad=9.135 as=9.135 pd=67.06 ps=67.06
XNC7 IN7 NC n7 VSS sky130_fd_pr__nfet_01v8 W=108 L=0.5 nf=24 ad=16.965 as=16.965 pd=124.54 ps=124.54

* standing current
* Every core input gets 1 uA more to keep the winner clear of VR at zero tone, where the mismatch of
* the limiters adds to the pedestal.
XPS0 IN0 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS1 IN1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS2 IN2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS3 IN3 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS4 IN4 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS5 IN5 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS6 IN6 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS7 IN7 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core inputs parked in power-down
* Left floating, the inputs charge to VDD through the core's limiters and the M2 followers then drive
* v_a, so Ma and the eight M1 draw over a milliampere.
XPK0 IN0 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK1 IN1 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK2 IN2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK3 IN3 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK4 IN4 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK5 IN5 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK6 IN6 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK7 IN7 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load until drawn
CW0 IN0 VSS 10f
CW1 IN1 VSS 10f
CW2 IN2 VSS 10f
CW3 IN3 VSS 10f
CW4 IN4 VSS 10f
CW5 IN5 VSS 10f
CW6 IN6 VSS 10f
CW7 IN7 VSS 10f
CWB1 GNPI VSS 20f
CWB2 GNMI VSS 20f
CWB3 GPPI VSS 20f
CWB4 GPMI VSS 20f
CWB5 GNPQ VSS 20f
CWB6 GNMQ VSS 20f
CWB7 GPPQ VSS 20f
CWB8 GPMQ VSS 20f
.ends kpm_combiner
