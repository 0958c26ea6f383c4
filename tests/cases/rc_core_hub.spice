* gilbert_core, extracted by Magic
.subckt gilbert_core IFCP IFCN LOP LON RFP RFN VDD VSS
X0 tp RFP VSS__s1 VSS__b1 sky130_fd_pr__nfet_01v8 w=2 l=0.3
X1 tn RFN VSS__s2 VSS__b1 sky130_fd_pr__nfet_01v8 w=2 l=0.3
X2 VSS__d1 VSS__d2 VSS__d3 VSS__b1 sky130_fd_pr__nfet_01v8 w=2 l=0.3
X3 VDD IFCP VSS__b2 sky130_fd_pr__res_high_po_2p85 l=6.11
Rw0 VSS VSS__m 1
Rw1 VSS__m VSS__s1 2
Rw2 VSS__m VSS__s2 4
Rw3 VSS__s1 VSS__s2 6
Rw4 VSS__m VSS__b1 10
Rw5 VSS__b1 VSS__d1 5
Rw6 VSS__b1 VSS__d2 5
Rw7 VSS__b1 VSS__d3 5
Rw8 VSS VSS__b2 3
Rw9 tp tp__a 0.5
Cw0 VSS__b2 IFCP 1e-15
Cw1 RFP VSS 2e-15
.ends gilbert_core
