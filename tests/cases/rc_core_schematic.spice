* stand-in mixer for the splice tests
.subckt gilbert_core IFCP IFCN LOP LON RFP RFN VDD VSS
XM1 IFCP LOP TP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XM5 TP RFP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1
.ends gilbert_core

.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
XCORE IFCP IFCN LOP LON RFP RFN VDD VSS gilbert_core
XM7 VDD IFCP IFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
.ends gilbert_mixer
