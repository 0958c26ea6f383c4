* gilbert_core, extracted by Magic
.subckt gilbert_core IFCP IFCN LOP LON
+ RFP RFN VDD VSS
X0 IFCP__label0xt0 LOP tp__a_10_20t0 VSS__label7xt1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 tp__a_10_20t1 RFP__label4xt0 VSS__label7xt2 VSS__label7xt3 sky130_fd_pr__nfet_01v8 w=2 l=0.3
Rw0 tp__a_10_20t0 tp__a_10_20t1 2.5
