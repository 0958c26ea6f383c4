* behavioural stand-in for gilbert_mixer in the ifpath testbench, for tests
* only: each core IF node (IFCP, IFCN) is standin_r to VSS with standin_c
* across it, ideal followers copy them to IFP and IFN, each RF gate is
* standin_gate_c and 10 kohm to VSS, and 100 ohm joins LOP and LON. 10 mA
* flows from a 180 ohm resistor across the supply.
.param standin_r = 500
.param standin_c = 200e-15
.param standin_gate_c = 300e-15

.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
rcp IFCP VSS {standin_r}
ccp IFCP VSS {standin_c}
rcn IFCN VSS {standin_r}
ccn IFCN VSS {standin_c}
bfp IFP VSS v = v(IFCP)
bfn IFN VSS v = v(IFCN)
cgp RFP VSS {standin_gate_c}
cgn RFN VSS {standin_gate_c}
rgp RFP VSS 10k
rgn RFN VSS 10k
rt LOP LON 100
rlp LOP VSS 10k
rln LON VSS 10k
rsupply VDD VSS 180
.ends gilbert_mixer
