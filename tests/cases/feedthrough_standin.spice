* behavioural stand-in for gilbert_mixer in the feedthrough testbench, for
* tests only: differential tones at IFP and IFN at the 2.3 GHz LO
* (standin_lo), one 100 MHz bin above and below it (standin_above,
* standin_below) and at twice the LO (standin_lo2). 10 mA flows from a
* 180 ohm resistor across the supply.
.param standin_lo = 1e-3
.param standin_above = 0
.param standin_below = 0
.param standin_lo2 = 0

.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
bs s VSS v = {standin_lo}*sin(2*pi*2.3e9*time + 0.4) + {standin_above}*sin(2*pi*2.4e9*time + 1.3)
+ + {standin_below}*sin(2*pi*2.2e9*time + 2.1) + {standin_lo2}*sin(2*pi*4.6e9*time + 0.8)
bifp IFP VSS v = v(s)/2
bifn IFN VSS v = -v(s)/2
rsupply VDD VSS 180
rrfp RFP VSS 1g
rrfn RFN VSS 1g
rlop LOP VSS 1g
rlon LON VSS 1g
.ends gilbert_mixer
