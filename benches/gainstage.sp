gain stage loaded by both summers
.param wirescale=1
.include $ROOT/spice/gain_stage.sp
vdd vdd 0 {vdd}

* bias
ibgain vdd nbg {20u/rscale}
nbgain nbg nbg 0 0 nmos_lvt l=20n nfin=4
ibdoc vdd nbd {20u/rscale}
nbdoc nbd nbd 0 0 nmos_lvt l=20n nfin=4

* ctle thevenin output, 205 ohm per side
vctle ctle 0 0.51
vls ls 0 0.2

* closed loop with a 10 mV input offset
vsig sig ctle dc 0 ac 1
voffset sigp sig dc 10m
rsp sigp inp '205*rscale'
rsn ctle inn '205*rscale'
xstage inp inn outp outn nbg nbd vdd 0 gain_stage
nsumpa vdd outp ls 0 nmos_lvt l=20n nfin=24
nsumpb vdd outp ls 0 nmos_lvt l=20n nfin=24
nsumna vdd outn ls 0 nmos_lvt l=20n nfin=24
nsumnb vdd outn ls 0 nmos_lvt l=20n nfin=24
croutep outp 0 'max(0.15f, 0.2f*40)*cscale*wirescale'
crouten outn 0 'max(0.15f, 0.2f*40)*cscale*wirescale'

* loop opened at the sense inputs, same 10 mV offset
voffseto sigo ctle dc 10m
rspo sigo inpo '205*rscale'
rsno ctle inno '205*rscale'
xfirsto inpo inno midpo midno nbg vdd 0 gain_cell
xsecondo midpo midno outpo outno nbg vdd 0 gain_cell
xoffseto senseo senseo inpo inno nbd vdd 0 doc
cmidpo midpo 0 'max(0.15f, 0.2f*20)*cscale*wirescale'
cmidno midno 0 'max(0.15f, 0.2f*20)*cscale*wirescale'
nsumpo vdd outpo ls 0 nmos_lvt l=20n nfin=48
nsumno vdd outno ls 0 nmos_lvt l=20n nfin=48
cwirepo outpo 0 'max(0.15f, 0.2f*40)*cscale*wirescale'
cwireno outno 0 'max(0.15f, 0.2f*40)*cscale*wirescale'
vsenseo senseo 0 {vdd-0.165}

* loop opened, no offset, swept for compression and tail headroom
vsweep sweep ctle dc 0
esweepn sweepn ctle sweep ctle -1
rspw sweep inpw '205*rscale'
rsnw sweepn innw '205*rscale'
xfirstw inpw innw midpw midnw nbg vdd 0 gain_cell
xsecondw midpw midnw outpw outnw nbg vdd 0 gain_cell
xoffsetw sensew sensew inpw innw nbd vdd 0 doc
cmidpw midpw 0 'max(0.15f, 0.2f*20)*cscale*wirescale'
cmidnw midnw 0 'max(0.15f, 0.2f*20)*cscale*wirescale'
nsumpw vdd outpw ls 0 nmos_lvt l=20n nfin=48
nsumnw vdd outnw ls 0 nmos_lvt l=20n nfin=48
cwirepw outpw 0 'max(0.15f, 0.2f*40)*cscale*wirescale'
cwirenw outnw 0 'max(0.15f, 0.2f*40)*cscale*wirescale'
vsensew sensew 0 {vdd-0.165}

* varactor cells leave an internal node without a path at the all-zero first guess, so the
* direct operating-point attempt is skipped for gmin stepping
.options noopiter rshunt=1e12

.control
save all @n.xfirstw.n11[vdssat] @n.xfirstw.n12[vdssat] @n.xfirstw.n13[vdssat]
+ @n.xsecondw.n11[vdssat] @n.xsecondw.n12[vdssat] @n.xsecondw.n13[vdssat]
+ @n.xoffsetw.n9[vdssat] @n.xoffsetw.n10[vdssat] @n.xoffsetw.n11[vdssat] @n.xoffsetw.n12[vdssat]
op
let closed_offset = v(outp)-v(outn)
let open_offset = v(outpo)-v(outno)
let loop_gain = open_offset/closed_offset - 1
let output_offset_mv = 1000*closed_offset
print loop_gain output_offset_mv

* full-swing sweep, 0.5 V differential at the source
dc vsweep -0.25 0.25 2.5m
let vin = 2*v(sweep, ctle)
let vout = v(outpw)-v(outnw)
let slope = deriv(vout)/deriv(vin)
meas dc small_gain find slope at=0
let ratio = vout/(small_gain*vin + 1e-9)
meas dc compression_input when ratio=0.891 cross=last
meas dc compression_output find vout at=compression_input
let compression_mvppd = 2000*compression_output
let first_in = v(xfirstw.tin)-@n.xfirstw.n11[vdssat]
let first_out = v(xfirstw.tout)-@n.xfirstw.n12[vdssat]
let first_feedback = v(xfirstw.tfb)-@n.xfirstw.n13[vdssat]
let second_in = v(xsecondw.tin)-@n.xsecondw.n11[vdssat]
let second_out = v(xsecondw.tout)-@n.xsecondw.n12[vdssat]
let second_feedback = v(xsecondw.tfb)-@n.xsecondw.n13[vdssat]
let doc_first = v(xoffsetw.ta)-@n.xoffsetw.n9[vdssat]
let doc_second = v(xoffsetw.tb)-@n.xoffsetw.n10[vdssat]
let doc_third = v(xoffsetw.tc)-@n.xoffsetw.n11[vdssat]
let doc_subtract = v(xoffsetw.ts)-@n.xoffsetw.n12[vdssat]
let worst = vecmin(first_in)
let worst = min(worst, vecmin(first_out))
let worst = min(worst, vecmin(first_feedback))
let worst = min(worst, vecmin(second_in))
let worst = min(worst, vecmin(second_out))
let worst = min(worst, vecmin(second_feedback))
let worst = min(worst, vecmin(doc_first))
let worst = min(worst, vecmin(doc_second))
let worst = min(worst, vecmin(doc_third))
let worst = min(worst, vecmin(doc_subtract))
let tail_headroom_mv = 1000*worst
print compression_mvppd tail_headroom_mv

ac dec 20 100 1e11
let response = db(v(outp)-v(outn))
meas ac gain_db find response at=1e8
let edge = gain_db - 3
meas ac low_corner when response=edge rise=1
meas ac high_corner when response=edge fall=last
let bandwidth_ghz = high_corner/1e9
let low_corner_khz = low_corner/1e3
print bandwidth_ghz low_corner_khz

* varactors cut to one fin
alter @n.xstage.xfirst.n7[nfin] = 1
alter @n.xstage.xfirst.n8[nfin] = 1
alter @n.xstage.xfirst.n9[nfin] = 1
alter @n.xstage.xfirst.n10[nfin] = 1
alter @n.xstage.xsecond.n7[nfin] = 1
alter @n.xstage.xsecond.n8[nfin] = 1
alter @n.xstage.xsecond.n9[nfin] = 1
alter @n.xstage.xsecond.n10[nfin] = 1
ac dec 20 1e8 1e11
let bare = db(v(outp)-v(outn))
meas ac bare_gain find bare at=1e8
let bare_edge = bare_gain - 3
meas ac bare_corner when bare=bare_edge fall=last
let varactor_widening_pct = 100*(ac1.high_corner/bare_corner - 1)
print varactor_widening_pct
.endc
.end
