gain cell ac design deck
vdd vdd 0 {vdd}
vcm cm 0 0.5

* bias
ibias vdd nb {20u/rscale}
nbias nb nb 0 0 nmos_lvt l=20n nfin=4

* one cell
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5
rsp sp inp1 '200*rscale'
rsn sn inn1 '200*rscale'
x1 inp1 inn1 outp1 outn1 nb vdd 0 gain_cell

* both summers load the cell, taps cleared
xsum1a outp1 outn1 y1ap y1an 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 nb vdd 0 summer
xsum1b outp1 outn1 y1bp y1bn 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 nb vdd 0 summer
cw1p outp1 0 'max(0.15f, 0.2f*60)*cscale*wirescale'
cw1n outn1 0 'max(0.15f, 0.2f*60)*cscale*wirescale'

* two cells in cascade
rcp sp inp2 '200*rscale'
rcn sn inn2 '200*rscale'
x2 inp2 inn2 midp midn nb vdd 0 gain_cell
x3 midp midn outp2 outn2 nb vdd 0 gain_cell
cwmp midp 0 'max(0.15f, 0.2f*20)*cscale*wirescale'
cwmn midn 0 'max(0.15f, 0.2f*20)*cscale*wirescale'

* both summers load the cascade
xsum2a outp2 outn2 y2ap y2an 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 nb vdd 0 summer
xsum2b outp2 outn2 y2bp y2bn 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 nb vdd 0 summer
cw2p outp2 0 'max(0.15f, 0.2f*60)*cscale*wirescale'
cw2n outn2 0 'max(0.15f, 0.2f*60)*cscale*wirescale'

* the varactor-only cells leave an internal node floating at the all-zero first guess, so the
* direct operating-point attempt is skipped for gmin stepping
.options noopiter

.control
op
* ids is given per unit of m, so each tail is scaled by its own m
let cell_current_ma = 1000*(2*@n.x1.n11[ids]+2*@n.x1.n14[ids]+8*@n.x1.n12[ids]+2*@n.x1.n13[ids]+2*@n.x1.n15[ids])
let output_cm = (v(outp1)+v(outn1))/2
let first_cm = (v(x1.ap)+v(x1.an))/2
let load_ir_mv = 2000*(v(vdd)-output_cm)
print cell_current_ma output_cm first_cm load_ir_mv
print @n.x1.n1[ids] @n.x1.n3[ids] @n.x1.n5[ids]
let tail_in_mv = (min(v(x1.tina)-@n.x1.n11[vdssat], v(x1.tinb)-@n.x1.n14[vdssat]))*1000
let tail_out_mv = (v(x1.tout)-@n.x1.n12[vdssat])*1000
let tail_feedback_mv = (min(v(x1.tfba)-@n.x1.n13[vdssat], v(x1.tfbb)-@n.x1.n15[vdssat]))*1000
print tail_in_mv tail_out_mv tail_feedback_mv

ac dec 40 1e6 1e11
let cell = db(v(outp1)-v(outn1))
let cascade = db(v(outp2)-v(outn2))
meas ac cell_gain_db find cell at=1e7
meas ac cascade_gain_db find cascade at=1e7
let cell_edge = cell_gain_db - 3
let cascade_edge = cascade_gain_db - 3
meas ac cell_peaking_db max cell
meas ac cascade_peaking_db max cascade
meas ac cell_bandwidth_hz when cell=cell_edge fall=last
meas ac cascade_bandwidth_hz when cascade=cascade_edge fall=last

* same cells with the varactors cut to one fin
alter @n.x1.n7[nfin] = 1
alter @n.x1.n8[nfin] = 1
alter @n.x1.n9[nfin] = 1
alter @n.x1.n10[nfin] = 1
alter @n.x2.n7[nfin] = 1
alter @n.x2.n8[nfin] = 1
alter @n.x2.n9[nfin] = 1
alter @n.x2.n10[nfin] = 1
alter @n.x3.n7[nfin] = 1
alter @n.x3.n8[nfin] = 1
alter @n.x3.n9[nfin] = 1
alter @n.x3.n10[nfin] = 1
ac dec 40 1e6 1e11
let bare_cell = db(v(outp1)-v(outn1))
let bare_cascade = db(v(outp2)-v(outn2))
meas ac bare_cell_gain_db find bare_cell at=1e7
meas ac bare_cascade_gain_db find bare_cascade at=1e7
let bare_cell_edge = bare_cell_gain_db - 3
let bare_cascade_edge = bare_cascade_gain_db - 3
meas ac bare_cell_bandwidth_hz when bare_cell=bare_cell_edge fall=last
meas ac bare_cascade_bandwidth_hz when bare_cascade=bare_cascade_edge fall=last
let cell_widening_pct = 100*(ac1.cell_bandwidth_hz/bare_cell_bandwidth_hz - 1)
let cascade_widening_pct = 100*(ac1.cascade_bandwidth_hz/bare_cascade_bandwidth_hz - 1)
print cell_widening_pct cascade_widening_pct
.endc
.end
