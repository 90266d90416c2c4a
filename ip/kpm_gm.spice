* kpm_gm: I/Q transconductor into the bus currents
.subckt kpm_gm VDD VSS INP INN NB PB NC PC PD GNP GNM GPP GPM

* input pair, degenerated
XM1 D1 INP SP VSS sky130_fd_pr__nfet_01v8 W=320 L=8 nf=20 ad=51.04 as=51.04 pd=358.38 ps=358.38
XM2 D2 INN SN VSS sky130_fd_pr__nfet_01v8 W=320 L=8 nf=20 ad=51.04 as=51.04 pd=358.38 ps=358.38

* degeneration halves, tail at centre tap
* The halves are drawn 4 um wide, because both carry I_T/2 and their mismatch shows up as offset.
XR1 SP T VSS sky130_fd_pr__res_high_po w=4 l=93
XR2 SN T VSS sky130_fd_pr__res_high_po w=4 l=93

* tail, ten NB units
XM3 T NB TS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* tail switch
* The tail is held open while the loads wake, to keep the pair from pulling the fold nodes down.
XM3S TS AWK VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* load gate diode
XM20A PLA PL VDD VDD sky130_fd_pr__pfet_01v8 W=46 L=15 nf=2 ad=13.34 as=13.34 pd=93.16 ps=93.16
XM20B PL PL PLA VDD sky130_fd_pr__pfet_01v8 W=46 L=15 nf=2 ad=13.34 as=13.34 pd=93.16 ps=93.16
XM21 PL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current-source loads
XM4A D1A PL VDD VDD sky130_fd_pr__pfet_01v8 W=368 L=15 nf=16 ad=53.36 as=60.03 pd=372.64 ps=419.22
XM4B D1 PL D1A VDD sky130_fd_pr__pfet_01v8 W=368 L=15 nf=16 ad=53.36 as=60.03 pd=372.64 ps=419.22
XM5A D2A PL VDD VDD sky130_fd_pr__pfet_01v8 W=368 L=15 nf=16 ad=53.36 as=60.03 pd=372.64 ps=419.22
XM5B D2 PL D2A VDD sky130_fd_pr__pfet_01v8 W=368 L=15 nf=16 ad=53.36 as=60.03 pd=372.64 ps=419.22

* fold cascodes
XM6 GNM PC D1 VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=16 ad=10.44 as=10.44 pd=77.22 ps=77.22
XM7 GNP PC D2 VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=16 ad=10.44 as=10.44 pd=77.22 ps=77.22

* N bus diodes
XM8 NGP GNP VSS VSS sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XM9 GNP NC NGP VSS sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XM10 NGM GNM VSS VSS sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XM11 GNM NC NGM VSS sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22

* unity N to P copies
XM12 NCP GNP VSS VSS sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XM13 GPP NC NCP VSS sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XM14 NCM GNM VSS VSS sky130_fd_pr__nfet_01v8 W=76.5 L=12 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22
XM15 GPM NC NCM VSS sky130_fd_pr__nfet_01v8 W=76.5 L=0.5 nf=17 ad=11.745 as=11.745 pd=86.22 ps=86.22

* P diode cascode gate, switched off in power-down
* The cascode holds the P diode at about the V_SD of the uncascoded combiner copies it drives. X is fed
* through a resistor so that it climbs at ff_hot, where the cascode needs room, and falls at ss_cold,
* where the diode needs it.
XR22 XT X VSS sky130_fd_pr__res_high_po w=0.35 l=44
XM71 XT PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM23 X X XS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.74 ps=13.74
XM24 XS XS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.74 ps=13.74
XM25 PK PK X VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
XM26 PK NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P bus diodes
XM16 PGP GPP VDD VDD sky130_fd_pr__pfet_01v8 W=238 L=8 nf=17 ad=36.54 as=36.54 pd=257.22 ps=257.22
XM17 GPP PK PGP VDD sky130_fd_pr__pfet_01v8 W=192 L=0.5 nf=24 ad=29 as=29 pd=219.48 ps=219.48
XM18 PGM GPM VDD VDD sky130_fd_pr__pfet_01v8 W=238 L=8 nf=17 ad=36.54 as=36.54 pd=257.22 ps=257.22
XM19 GPM PK PGM VDD sky130_fd_pr__pfet_01v8 W=192 L=0.5 nf=24 ad=29 as=29 pd=219.48 ps=219.48

* load gate wake-up, fast
* The strong pull-down stops a little past the level, because the short PL copy has no lag. The lag of
* the loads then brings PL back above the level.
XM27 WKB PL VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM28 WKB NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* WK = NOR(WKB, PD)
XM30 WK1 WKB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 WK PD WK1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32 WK WKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM33 WK PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM34 PL WK VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* load gate wake-up, slow
XM35A WKC PL VDD VDD sky130_fd_pr__pfet_01v8 W=23 L=15 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
XM35B WKD PL WKC VDD sky130_fd_pr__pfet_01v8 W=23 L=15 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
XM36 WKT NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM37 WKD NB WKT VSS sky130_fd_pr__nfet_01v8 W=1.8 L=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* WK2 = NOR(WKD, PD)
XM38 WK3 WKD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM39 WK2 PD WK3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM40 WK2 WKD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM41 WK2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* six-unit pull-down on PL
XM42 PL WK2 PLW VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM43 PLW NB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* AWK = NOT(WK2)
XM44 AWK WK2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM45 AWK WK2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* N bus wake-up
* The detector senses one unit finger on each bus together, because their sum does not move with the
* signal.
XM46A NWA PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM46B GNP NWG NWA VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM47A NWB PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM47B GNM NWG NWB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM48A NWD GNP VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=12 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM48B NWD GNM VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=12 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM49 NWD PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NWG = NAND(NWD, PDB)
XM50A NWG NWD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM50B NWG PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM51A NWG NWD NW1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM51B NW1 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* P bus wake-up
XM52A PWA NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XM52B GPP PWG PWA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM53A PWB NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XM53B GPM PWG PWB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM54A PWD GPP VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=8 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM54B PWD GPM VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=8 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM55 PWD NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PWG = NOR(PWD, PD)
XM56A PW1 PWD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM56B PWG PD PW1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM57A PWG PWD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM57B PWG PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down
XM58 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM59 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM60 PL PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM61 WKB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM62 WKD PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM63 NWD PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM64 PWD PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM65 GNP PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM66 GNM PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM67 GPP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM68 GPM PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The fold nodes are parked high, because left alone they sink to VSS at ff_hot and the pair then
* wakes in deep triode.
XM69 D1 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM70 D2 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load until drawn
CW1 GNP VSS 20f
CW2 GNM VSS 20f
CW3 GPP VSS 20f
CW4 GPM VSS 20f
CW5 D1 VSS 5f
CW6 D2 VSS 5f
CW7 T VSS 5f
.ends kpm_gm
