* behavioural stand-in for gilbert_mixer in the conversion testbench: a tone of
* known differential amplitude and frequency at IFP and IFN, and 10 mA from a
* 180 ohm resistor across the 1.8 V supply. A second tone (standin_lo_amp,
* off by default) stands for LO feedthrough at the IF port.
.param standin_amp = 0.02
.param standin_hz = 100e6
.param standin_phase = 0.7
.param standin_lo_amp = 0
.param standin_lo_hz = 2.3e9

.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
bifp IFP VSS v = {standin_amp/2}*sin(2*pi*{standin_hz}*time + {standin_phase}) + {standin_lo_amp/2}*sin(2*pi*{standin_lo_hz}*time)
bifn IFN VSS v = -{standin_amp/2}*sin(2*pi*{standin_hz}*time + {standin_phase}) - {standin_lo_amp/2}*sin(2*pi*{standin_lo_hz}*time)
rsupply VDD VSS 180
rrfp RFP VSS 10k
rrfn RFN VSS 10k
rlop LOP VSS 10k
rlon LON VSS 10k
.ends gilbert_mixer
