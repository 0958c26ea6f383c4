* behavioural stand-in for gilbert_mixer in the two-tone testbench, for tests
* only: four IF tones of set amplitude at the two fundamentals (75 and 125 MHz)
* and the two third-order products (25 and 175 MHz) of the shipped spec, as a
* differential voltage at IFP and IFN. Each grows with the bench's tone_amp
* parameter by its own slope in dB per dB from its amplitude at -30 dBm a tone.
* A floor tone of standin_floor at both products is present only with the RF
* off (the bench's rf_on = 0). 10 mA flows from a 180 ohm resistor across the
* supply.
.param standin_ref = {sqrt(8*100*1e-3*pwr(10, -30/10))/2}
.param standin_fund = 0.02
.param standin_fund_slope = 1
.param standin_im3_lower = 2e-5
.param standin_im3_upper = 2e-5
.param standin_im3_slope = 3
.param standin_floor = 0

.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
.param growth = {tone_amp/standin_ref}
.param fund_amp = {rf_on*standin_fund*pwr(growth, standin_fund_slope)}
.param lower_amp = {rf_on*standin_im3_lower*pwr(growth, standin_im3_slope)}
.param upper_amp = {rf_on*standin_im3_upper*pwr(growth, standin_im3_slope)}
.param floor_amp = {(1 - rf_on)*standin_floor}
bs s VSS v = {fund_amp}*sin(2*pi*75e6*time + 0.3) + {fund_amp}*sin(2*pi*125e6*time + 1.1)
+ + {lower_amp}*sin(2*pi*25e6*time + 0.5) + {upper_amp}*sin(2*pi*175e6*time + 2.0)
+ + {floor_amp}*sin(2*pi*25e6*time + 0.9) + {floor_amp}*sin(2*pi*175e6*time + 1.7)
bifp IFP VSS v = v(s)/2
bifn IFN VSS v = -v(s)/2
rsupply VDD VSS 180
rrfp RFP VSS 1g
rrfn RFN VSS 1g
rlop LOP VSS 1g
rlon LON VSS 1g
.ends gilbert_mixer
