offset loop of the gain stage, seen from the CTLE input, loaded by both dfe halves
.include $ROOT/benches/gainstage_circuit.inc

* a 1000-fin MOS capacitor apart from the circuit, for the capacitance density at the bias of C1
vprobe probe 0 dc 0 ac 1
nprobe 0 probe 0 0 nmos_lvt l=20n nfin=1000

.control
* area of the loop's capacitors at the kit's MOS density under the Miller capacitors' own bias,
* on the fin and gate pitch of 27 nm and 54 nm, and of its resistors at 500 ohm a square, each
* square 0.2 um wide with a 0.2 um space
op
let miller_bias = v(xafe.xgain.xoffset.xp)-v(xafe.xgain.xoffset.bn)
print miller_bias
set miller_bias = "$&miller_bias"
alter vprobe dc = $miller_bias
ac lin 1 1e6 1e6
let mos_density_ff_um2 = 1e15*imag(-i(vprobe))/(2*pi*1e6)/(1000*27e-3*54e-3)
let loop_capacitance_pf = 1e12*(@c.xafe.xgain.xoffset.c1[capacitance]+@c.xafe.xgain.xoffset.c2[capacitance]
+ +@c.xafe.xgain.xoffset.c3[capacitance]+@c.xafe.xgain.xoffset.c4[capacitance])
let largest_capacitor_pf = 1e12*@c.xafe.xgain.xoffset.c1[capacitance]
let loop_resistance_mohm = 1e-6*(@r.xafe.xgain.xoffset.r1[resistance]+@r.xafe.xgain.xoffset.r2[resistance]
+ +@r.xafe.xgain.xoffset.r3[resistance]+@r.xafe.xgain.xoffset.r4[resistance]+@r.xafe.xgain.xoffset.r7[resistance]
+ +@r.xafe.xgain.xoffset.r8[resistance]+@r.xafe.xgain.xoffset.r9[resistance]+@r.xafe.xgain.xoffset.r10[resistance]
+ +@r.xafe.xgain.xoffset.r11[resistance])
let largest_resistor_mohm = 1e-6*@r.xafe.xgain.xoffset.r7[resistance]
let resistor_squares = 1e6*loop_resistance_mohm/500
let capacitor_area_um2 = 1e3*loop_capacitance_pf/mos_density_ff_um2
let resistor_area_um2 = resistor_squares*0.4*0.2
let loop_area_um2 = capacitor_area_um2 + resistor_area_um2
print mos_density_ff_um2 loop_capacitance_pf largest_capacitor_pf loop_resistance_mohm largest_resistor_mohm
print resistor_squares capacitor_area_um2 resistor_area_um2 loop_area_um2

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
