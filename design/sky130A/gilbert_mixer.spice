* gilbert_mixer, first cut for sky130A, written by hand from the budget of the architecture
* (not generated; the netlist writer of cocmix replaces it)

.subckt gilbert_core IFCP IFCN LOP LON RFP RFN VDD VSS
* quad
XM1 IFCP LOP TP VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8
XM2 IFCN LON TP VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8
XM3 IFCP LON TN VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8
XM4 IFCN LOP TN VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8
* V-I pair, triode
XM5 TP RFP VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.3 nf=8
XM6 TN RFN VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.3 nf=8
* IF loads, two segments each
XRD1A VDD IFCP VSS sky130_fd_pr__res_high_po_2p85 l=6
XRD1B VDD IFCP VSS sky130_fd_pr__res_high_po_2p85 l=6
XRD2A VDD IFCN VSS sky130_fd_pr__res_high_po_2p85 l=6
XRD2B VDD IFCN VSS sky130_fd_pr__res_high_po_2p85 l=6
.ends gilbert_core

.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
XCORE IFCP IFCN LOP LON RFP RFN VDD VSS gilbert_core

* followers and sinks
XM7 VDD IFCP IFP VSS sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=24
XM8 VDD IFCN IFN VSS sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=24
XM10 IFP NB VSS VSS sky130_fd_pr__nfet_01v8 w=700 l=0.3 nf=70
XM11 IFN NB VSS VSS sky130_fd_pr__nfet_01v8 w=700 l=0.3 nf=70
XM9 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2

* reference, I = VGS(MR1)/RREF
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2
XMP2 RA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2
XMR2 PG RA RB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
XMR1 RA RB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
XRREF RB VSS VSS sky130_fd_pr__res_high_po_0p35 l=12
CCOMP RA VSS 1p

* start-up
XMS2 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XMS3 SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XMS1 PG SU RB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1

* mirror outputs, unit devices
XMP3A NB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2
XMP3B NB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2
XMP4 VBRF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2
XMP5 VBLO PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2

* replica A, diode copy of M5
XM12 VBRF VBRF VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.3 nf=1
* replica B, switch copy on a V-I copy
XM13 VBLO VBLO RT VSS sky130_fd_pr__nfet_01v8 w=4.36 l=0.15 nf=1
XM14 RT VBRF VSS VSS sky130_fd_pr__nfet_01v8 w=3.27 l=0.3 nf=1

* bias resistors
XRB1 VBRF RFP VSS sky130_fd_pr__res_high_po_0p35 l=10.5
XRB2 VBRF RFN VSS sky130_fd_pr__res_high_po_0p35 l=10.5
XRB3 VBLO LOP VSS sky130_fd_pr__res_high_po_0p35 l=10.5
XRB4 VBLO LON VSS sky130_fd_pr__res_high_po_0p35 l=10.5

* LO termination
XRT LOP LON sky130_fd_pr__res_generic_po w=1 l=2

* decoupling
* supply decoupling, MOS gates behind a 10 ohm damping resistor
XRCD VDD DCP sky130_fd_pr__res_generic_po w=5 l=1
XCD1 VSS DCP VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=4 nf=15
XCD2 VSS DCP VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=4 nf=15
XCD3 VSS DCP VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=4 nf=15
XCD4 VSS DCP VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=4 nf=15
XCD5 VBRF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCD6 VBLO VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends gilbert_mixer
