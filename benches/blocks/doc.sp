offset loop design deck
vdd vdd 0 {vdd}

* bias
ibias vdd nb {20u/rscale}
nbias nb nb 0 0 nmos_lvt l=20n nfin=4

* sense inputs at the gain-stage output common mode
vsensecm sennc 0 {vdd-0.165}
vsense senp sennc dc 0 ac 1
vsensen senn sennc dc 0

* ctle load replica, 190 ohm per side
rlp vdd loadp '190*rscale'
rln vdd loadn '190*rscale'
vmp loadp outp 0
vmn loadn outn 0

x1 senp senn outp outn nb vdd 0 doc

.control
op
let doc_current_ua = 1e6*(@n.x1.n9[ids]+@n.x1.n10[ids]+@n.x1.n11[ids]+@n.x1.n12[ids]+@n.x1.n13[ids])
let diode_ua = -1e6*@n.x1.n14[ids]
let bleed_ua = -1e6*@n.x1.n20[ids]
let first_cm = (v(x1.an)+v(x1.ap))/2
let third_cm = (v(x1.cn)+v(x1.cp))/2
let filter_cm = (v(x1.fp)+v(x1.fn))/2
let tail_first_mv = 1000*(v(x1.ta)-@n.x1.n9[vdssat])
let tail_third_mv = 1000*(v(x1.tc)-@n.x1.n11[vdssat])
let tail_subtract_mv = 1000*(v(x1.tsp)-@n.x1.n12[vdssat])
print doc_current_ua diode_ua bleed_ua first_cm third_cm filter_cm
print tail_first_mv tail_third_mv tail_subtract_mv

* stage gains above the filter pole, where the sense input is the only drive
ac dec 20 1 1e10
let first = db(v(x1.an)-v(x1.ap))
let second = db((v(x1.bp)-v(x1.bn))/(v(x1.an)-v(x1.ap)))
let third = db((v(x1.cp)-v(x1.cn))/(v(x1.bp)-v(x1.bn)))
let amplifier = db(v(x1.cp)-v(x1.cn))
let overall = db(i(vmp)-i(vmn))
meas ac first_gain_db find first at=1e6
meas ac second_gain_db find second at=1e6
meas ac third_gain_db find third at=1e6
meas ac amplifier_gain_db find amplifier at=1e6
meas ac transconductance_db find overall at=1
let edge = transconductance_db - 3
meas ac filter_pole_hz when overall=edge fall=1
let subtract_gm_us = 1e6*10^(transconductance_db/20)/10^(amplifier_gain_db/20)
print first_gain_db second_gain_db third_gain_db amplifier_gain_db subtract_gm_us filter_pole_hz

* correction range, output current against a static sense offset
dc vsense -20m 20m 1m
let correction_ua = 1e6*(i(vmp)-i(vmn))
meas dc range_negative_ua find correction_ua at=-20m
meas dc range_positive_ua find correction_ua at=20m
.endc
.end
