* kokphasemax: envelope detector, block wiring
.subckt kokphasemax VDD VSS VIP VIN VQP VQN IREF PD OUT
XBIAS VDD VSS IREF PD PB NC PC VC1 VB1 kpm_bias
XGMI VDD VSS VIP VIN IREF PB NC PC PD GNPI GNMI GPPI GPMI kpm_gm
XGMQ VDD VSS VQP VQN IREF PB NC PC PD GNPQ GNMQ GPPQ GPMQ kpm_gm
XCOMB VDD VSS GNPI GNMI GPPI GPMI GNPQ GNMQ GPPQ GPMQ NC PB PD IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 kpm_combiner
XCORE VDD VSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 VB1 VC1 IREF A kpm_maxcore
XOUT VDD VSS A IREF PD OUT kpm_outmirror
.ends kokphasemax
