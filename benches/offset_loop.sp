offset loop of the gain stage, seen from the CTLE input, loaded by both dfe halves
.include $ROOT/benches/gainstage_circuit.inc

.control
* the loop seen from the ctle input: the path gain at 1 Hz is its mid-band gain divided by
* one plus the loop gain
ac dec 20 1 1e9
let stage = db((v(sp)-v(sn))/(v(xafe.cp)-v(xafe.cn)))
let path = db((v(sp)-v(sn))/(v(xafe.inp)-v(xafe.inn)))
meas ac stage_gain_db find stage at=1e8
meas ac path_dc find path at=1
meas ac path_mid find path at=1e7
let loop_gain = 10^((path_mid - path_dc)/20) - 1
let path_edge = path_mid - 3
meas ac low_corner when path=path_edge rise=1
let loop_corner_khz = low_corner/1e3
print stage_gain_db loop_gain loop_corner_khz
set stage_gain_db = "$&stage_gain_db"

* output offset for a 10 mV threshold shift on one input device
alter @n.xafe.xgain.xfirst.n1[delvtrand] = 0.01
op
let output_offset_mv = 1000*(v(sp)-v(sn))
print output_offset_mv

* the loop gain above is read from magnitudes, so a loop fed back with the wrong
* sign still shows one; the share of the offset removed tells them apart
let offset_removed_pct = 100*(1 - abs(output_offset_mv)/(10*10^($stage_gain_db/20)))
print offset_removed_pct
.endc
.end
