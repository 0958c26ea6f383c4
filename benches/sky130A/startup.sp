start-up of the gilbert_mixer bias reference from an unpowered state, fast and slow supply ramps

.param ramp = 10n

vsup vdd_pad 0 dc {vdd} pwl(0 0 {ramp} {vdd})
lvdd vdd_pad vdd 1n
lvss vss 0 1n

xdut vdd vss rfp rfn lop lon ifp ifn gilbert_mixer

* RF and LO ports at rest, 50 ohm a side through 10 pF board DC blocks
rrfp rfp_s 0 50
rrfn rfn_s 0 50
crfp rfp_s rfp 10p
crfn rfn_s rfn 10p
rlop lop_s 0 50
rlon lon_s 0 50
clop lop_s lop 10p
clon lon_s lon 10p
rload ifp ifn 100

.control
set noaskquit
option reltol=1e-4

* powered operating point, the state that every other testbench starts from
op
let rb_now = v(xdut.rb)
let isup_now = -i(vsup)
set rb_op = $&rb_now
set isup_op = $&isup_now

* every node and capacitor starts at 0 V
tran 1n 3u 0 2n uic
meas tran rb_fast find v(xdut.rb) at=2.9u
meas tran isup_fast find i(vsup) at=2.9u
let startup_fast = rb_fast/$rb_op
let supply_fast = -isup_fast/$isup_op
print startup_fast supply_fast

alterparam ramp = 10u
reset
tran 10n 40u 0 20n uic
meas tran rb_slow find v(xdut.rb) at=39u
meas tran isup_slow find i(vsup) at=39u
let startup_slow = rb_slow/$rb_op
let supply_slow = -isup_slow/$isup_op

print startup_slow supply_slow
.endc

.end
