offset loop design deck
vdd vdd 0 {vdd}

* bias
ibias vdd nb {20u/rscale}
nbias nb nb 0 0 nmos_lvt l=20n nfin=4

* sense inputs at the gain-stage output common mode, with a 1 mV step for the transient
vsensecm sennc 0 {vdd-0.165}
vsense senp sennc dc 0 ac 1 pulse(0 1m 10n 1n 1n 1 2)
vsensen senn sennc dc 0

* ctle load replica, 190 ohm per side
rlp vdd loadp '190*rscale'
rln vdd loadn '190*rscale'
vmp loadp outp 0
vmn loadn outn 0

x1 senp senn outp outn nb vdd 0 doc

.control
op
let doc_current_ua = 1e6*(@n.x1.n9[ids]+@n.x1.n10[ids]+@n.x1.n12[ids]+@n.x1.n13[ids])
let diode_ua = -1e6*@n.x1.n16[ids]
let first_load_ua = -1e6*@n.x1.n20[ids]
let input_cm = (v(x1.xp)+v(x1.xn))/2
let first_cm = (v(x1.an)+v(x1.ap))/2
let second_cm = (v(x1.bn)+v(x1.bp))/2
let tail_first_mv = 1000*(v(x1.ta)-@n.x1.n9[vdssat])
let tail_second_mv = 1000*(v(x1.tb)-@n.x1.n10[vdssat])
let tail_subtract_mv = 1000*(v(x1.tsp)-@n.x1.n12[vdssat])
print doc_current_ua diode_ua first_load_ua input_cm first_cm second_cm
print tail_first_mv tail_second_mv tail_subtract_mv

* gains at 1 Hz from the integrator's inputs, which the sense drives through R7 and R8
ac dec 20 1 1e10
let first = db((v(x1.ap)-v(x1.an))/(v(x1.xp)-v(x1.xn)))
let amplifier_db = db((v(x1.bp)-v(x1.bn))/(v(x1.xp)-v(x1.xn)))
let integrator = db(v(x1.bp)-v(x1.bn))
let overall = db(i(vmp)-i(vmn))
meas ac first_gain_db find first at=1
meas ac amplifier_gain_db find amplifier_db at=1
meas ac integrator_db find integrator at=1
meas ac transconductance_db find overall at=1
let edge = integrator_db - 3
meas ac integrator_pole_hz when integrator=edge fall=1
meas ac integrator_unity_hz when integrator=0 fall=1
let second_gain_db = amplifier_gain_db - first_gain_db
let subtract_gm_us = 1e6*10^((transconductance_db - integrator_db)/20)
print first_gain_db second_gain_db amplifier_gain_db integrator_db integrator_pole_hz integrator_unity_hz subtract_gm_us

* a 1 mV sense step must ramp the output without ringing at the integrator's inputs
tran 10p 200n
let input_uv = 1e6*(v(x1.xp)-v(x1.xn))
let output_mv = 1e3*(v(x1.bp)-v(x1.bn))
meas tran input_peak_uv max input_uv from=10n to=200n
meas tran input_low_uv min input_uv from=20n to=200n
meas tran output_ramp_mv find output_mv at=200n
print input_peak_uv input_low_uv output_ramp_mv

* correction range, output current against a static sense offset
dc vsense -20m 20m 1m
let correction_ua = 1e6*(i(vmp)-i(vmn))
meas dc range_negative_ua find correction_ua at=-20m
meas dc range_positive_ua find correction_ua at=20m
.endc
.end
