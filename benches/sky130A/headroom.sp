follower output DC and sink margin of gilbert_mixer, quiescent and at an RF input of -12 dBm

.param rf_amp = {sqrt(8*100*1e-3*pwr(10, -12/10))/2}
.param lo_amp = {sqrt(8*100*1e-3*pwr(10, -1.9/10))/2}
.param rf_on = 1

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

op
let ifp_dc = v(ifp)
let ifn_dc = v(ifn)
let sink_vdsat_now = @m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_q = v(ifp) - sink_vdsat_now
set sink_vdsat = $&sink_vdsat_now
let sink_vdsat_q = sink_vdsat_now
let core_if_dc = v(xdut.ifcp)
print ifp_dc ifn_dc core_if_dc sink_vdsat_q sink_margin_q

* trough of each output over the 10 ns window after 10 ns
tran 5p 20n 0 5p
meas tran ifp_trough min v(ifp) from=10n to=20n
meas tran ifn_trough min v(ifn) from=10n to=20n
meas tran ifp_mean avg v(ifp) from=10n to=20n
let sink_margin_trough = min(ifp_trough, ifn_trough) - $sink_vdsat
print ifp_mean sink_margin_trough
.endc

.end
