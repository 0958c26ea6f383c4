conversion gain and supply current of gilbert_mixer, 2.4 GHz RF, 2.3 GHz LO, 100 MHz IF

* RF -30 dBm and LO -1.9 dBm available from 100 ohm differential sources
.param rf_amp = {sqrt(8*100*1e-3*pwr(10, -30/10))/2}
.param lo_amp = {sqrt(8*100*1e-3*pwr(10, -1.9/10))/2}
.param rf_on = 1

* supply through bond wires
vsup vdd_pad 0 {vdd}
lvdd vdd_pad vdd 1n
lvss vss 0 1n

xdut vdd vss rfp rfn lop lon ifp ifn gilbert_mixer

* RF, 50 ohm a side in antiphase, ideal DC blocks, bond wires
vrfp rfsp 0 dc 0 sin(0 {rf_amp*rf_on} 2.4g 0 0 0)
vrfn rfsn 0 dc 0 sin(0 {rf_amp*rf_on} 2.4g 0 0 180)
rrfp rfsp rfrp 50
rrfn rfsn rfrn 50
crfp rfrp rfwp 1u
crfn rfrn rfwn 1u
lrfp rfwp rfp 1n
lrfn rfwn rfn 1n

* LO
vlop losp 0 dc 0 sin(0 {lo_amp} 2.3g 0 0 0)
vlon losn 0 dc 0 sin(0 {lo_amp} 2.3g 0 0 180)
rlop losp lorp 50
rlon losn lorn 50
clop lorp lowp 1u
clon lorn lown 1u
llop lowp lop 1n
llon lown lon 1n

* IF load, 100 ohm differential, DC coupled
lifp ifp ifpl 1n
lifn ifn ifnl 1n
rload ifpl ifnl 100

.control
set noaskquit
option reltol=1e-4

* 10 ns window after 10 ns, 2000 samples of 5 ps, no window function
tran 5p 20n 10n 5p
linearize
let wt = time[0,1999]
let vif = v(ifpl) - v(ifnl)
let vifw = vif[0,1999]
let isup = -i(vsup)
let isupw = isup[0,1999]
let if_re = 2*mean(vifw*cos(2*pi*100e6*wt))
let if_im = 2*mean(vifw*sin(2*pi*100e6*wt))
let if_amp = sqrt(if_re^2 + if_im^2)
let rf_sin = @vrfp[sin]
let vs_amp = 2*rf_sin[1]
let gain_db = 20*log10(2*if_amp/vs_amp)
let supply_ma = mean(isupw)*1000
let if_dbm = 10*log10(if_amp^2/(2*100)/1e-3)
let vddw = v(vdd)[0,1999]
let vdd_ripple_mv = (vecmax(vddw) - vecmin(vddw))*1000
print gain_db supply_ma if_dbm vdd_ripple_mv
.endc

.end
