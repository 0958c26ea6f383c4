* behavioural stand-in for gilbert_mixer in the two-tone and compression
* testbenches, for tests only: a memoryless polynomial of the differential RF
* voltage x, y = x + a3 x^3 + a5 x^5, times the LO as a cosine of time, so the
* IF output is y/2 at IF frequencies, as a differential voltage at IFP and IFN.
* With a5 = 0 the third-order intercept is x = sqrt(4/(3 |a3|)) open-circuit,
* and a3 = -1/0.6 puts it at 0 dBm from 100 ohm. 10 mA flows from a 180 ohm
* resistor across the supply. The RF and LO pins see 1 Gohm, so the RF pins
* carry the open-circuit source voltage. Where |x| exceeds standin_limit the
* square root of a negative number stops the transient, which stands for a
* run that fails to converge. Powers are written as products because the
* B source's ^ takes the magnitude of a negative base.
.param standin_a3 = {-1/0.6}
.param standin_a5 = 0
.param standin_lo_hz = 2.3e9
.param standin_limit = 100

.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
bx x VSS v = v(RFP) - v(RFN)
by y VSS v = v(x) + {standin_a3}*v(x)*v(x)*v(x) + {standin_a5}*v(x)*v(x)*v(x)*v(x)*v(x)
+ + 0*sqrt({standin_limit*standin_limit} - v(x)*v(x))
bifp IFP VSS v = v(y)*cos(2*pi*{standin_lo_hz}*time)/2
bifn IFN VSS v = -v(y)*cos(2*pi*{standin_lo_hz}*time)/2
rsupply VDD VSS 180
rrfp RFP VSS 1g
rrfn RFN VSS 1g
rlop LOP VSS 1g
rlon LON VSS 1g
.ends gilbert_mixer
