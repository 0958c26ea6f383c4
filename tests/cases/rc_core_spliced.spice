* stand-in mixer for the splice tests
.subckt gilbert_core IFCP IFCN LOP LON RFP RFN VDD VSS
X0 IFCP__label0xt0 LOP tp__a_10_20t0 VSS__label7xt1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 tp__a_10_20t1 RFP__label4xt0 VSS__label7xt2 VSS__label7xt3 sky130_fd_pr__nfet_01v8 w=2 l=0.3
Rw0 tp__a_10_20t0 tp__a_10_20t1 2.5
Rw1 IFCP IFCP__label0xt0 0.8
Rw2 RFP RFP__label4xt0 120
Rw3 VSS VSS__label7xt1 0.3
Rw4 VSS VSS__label7xt2 0.2
Rw5 VSS__label7xt2 VSS__label7xt3 0.1
Cw0 IFCP tp__a_10_20t0 1.5e-15
Cw1 RFP VSS 2e-15
.ends gilbert_core

.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
XCORE IFCP IFCN LOP LON RFP RFN VDD VSS gilbert_core
XM7 VDD IFCP IFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
.ends gilbert_mixer
