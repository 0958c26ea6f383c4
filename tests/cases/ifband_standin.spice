* behavioural stand-in for gilbert_mixer in the ifband testbench, for tests
* only: the differential RF at the pins times the differential LO over its
* amplitude, times standin_gain, so at a gain of 1 each RF tone gives an IF
* tone of its own amplitude, through one RC pole at standin_pole_hz, as a
* differential voltage at IFP and IFN.
* A tone of standin_floor at 50 MHz, an empty bin, stands for the numerical
* floor. 10 mA flows from a 180 ohm resistor across the supply.
.param standin_pole_hz = 1e9
.param standin_floor = 0
.param standin_gain = 1

.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
bmix mix VSS v = {standin_gain}*(v(RFP) - v(RFN))*(v(LOP) - v(LON))/(2*{lo_amp})
rpole mix pole 1k
cpole pole VSS {1/(2*3.14159265358979*1e3*standin_pole_hz)}
bifp IFP VSS v = v(pole)/2 + {standin_floor/2}*sin(2*pi*50e6*time + 0.6)
bifn IFN VSS v = -v(pole)/2 - {standin_floor/2}*sin(2*pi*50e6*time + 0.6)
rsupply VDD VSS 180
rrfp RFP VSS 1g
rrfn RFN VSS 1g
rlop LOP VSS 1g
rlon LON VSS 1g
.ends gilbert_mixer
