LO lift of the quad common sources of gilbert_mixer, with and without the on-chip LO termination

.param lo_amp = {sqrt(8*100*1e-3*pwr(10, -1.9/10))/2}

vsup vdd_pad 0 {vdd}
lvdd vdd_pad vdd 1n
lvss vss 0 1n

xdut vdd vss rfp rfn lop lon ifp ifn gilbert_mixer

* RF port terminated and at rest
rrfp rfsp 0 50
rrfn rfsn 0 50
crfp rfsp rfwp 1u
crfn rfsn rfwn 1u
lrfp rfwp rfp 1n
lrfn rfwn rfn 1n

* LO -1.9 dBm from 100 ohm differential
vlop losp 0 dc 0 sin(0 {lo_amp} 2.3g 0 0 0)
vlon losn 0 dc 0 sin(0 {lo_amp} 2.3g 0 0 180)
rlop losp lorp 50
rlon losn lorn 50
clop lorp lowp 1u
clon lorn lown 1u
llop lowp lop 1n
llon lown lon 1n

lifp ifp ifpl 1n
lifn ifn ifnl 1n
rload ifpl ifnl 100

.control
set noaskquit
option reltol=1e-4

op
let tp_now = v(xdut.xcore.tp)
let tn_now = v(xdut.xcore.tn)
let m5_vdsat_now = @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let m6_vdsat_now = @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat]
set tp_q = $&tp_now
set tn_q = $&tn_now
set m5_vdsat = $&m5_vdsat_now
set m6_vdsat = $&m6_vdsat_now
let m5_vds_q = tp_now
let m5_vdsat_q = m5_vdsat_now
print m5_vds_q m5_vdsat_q

* last LO period of a 20 ns run
tran 5p 20n 0 5p
meas tran tp_mean avg v(xdut.xcore.tp) from=19.5652n to=20n
meas tran tp_peak max v(xdut.xcore.tp) from=19.5652n to=20n
meas tran tn_mean avg v(xdut.xcore.tn) from=19.5652n to=20n
meas tran lop_max max v(lop) from=19.5652n to=20n
meas tran lop_min min v(lop) from=19.5652n to=20n
let lo_gate_amp = (lop_max - lop_min)/2
let lift_mean = tp_mean - $tp_q
let lift_peak = tp_peak - $tp_q
let m5_margin_mean = tp_mean - $m5_vdsat
let m6_margin_mean = tn_mean - $m6_vdsat
print lo_gate_amp lift_mean lift_peak m5_margin_mean m6_margin_mean

* the same with the 100 ohm LO termination opened; reset comes first because
* it would undo the alter, and 1 Mohm is used because 1 Gohm stalled the time
* step at ff_cold_high
reset
alter @r.xdut.xrt.rsky130_fd_pr__res_generic_po[resistance] = 1e6

tran 5p 20n 0 5p
meas tran tp_mean_open avg v(xdut.xcore.tp) from=19.5652n to=20n
meas tran tp_peak_open max v(xdut.xcore.tp) from=19.5652n to=20n
meas tran tn_mean_open avg v(xdut.xcore.tn) from=19.5652n to=20n
meas tran lop_max_open max v(lop) from=19.5652n to=20n
meas tran lop_min_open min v(lop) from=19.5652n to=20n
let lo_gate_amp_open = (lop_max_open - lop_min_open)/2
let lift_mean_open = tp_mean_open - $tp_q
let lift_peak_open = tp_peak_open - $tp_q
let m5_margin_mean_open = tp_mean_open - $m5_vdsat
let m6_margin_mean_open = tn_mean_open - $m6_vdsat
print lo_gate_amp_open lift_mean_open lift_peak_open m5_margin_mean_open m6_margin_mean_open
.endc

.end
