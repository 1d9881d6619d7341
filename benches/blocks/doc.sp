offset loop design deck
.include ../../../../spice/gain_stage.sp
vdd vdd 0 {vdd}

* bias
ibgain vdd nbg {20u/rscale}
nbgain nbg nbg 0 0 nmos_lvt l=20n nfin=4
ibdoc vdd nbd {20u/rscale}
nbdoc nbd nbd 0 0 nmos_lvt l=20n nfin=4

* ctle thevenin output, 205 ohm per side, 0.5 V common mode with the loop current drawn
vctle ctle 0 0.51
vsig sig ctle dc 0 ac 1
voffset sigp sig dc 10m
rcp sigp inp '205*rscale'
rcn ctle inn '205*rscale'

* closed loop
xstage inp inn outp outn nbg nbd vdd 0 gain_stage
nlpa vdd outp ls 0 nmos_lvt l=20n nfin=24
nlpb vdd outp ls 0 nmos_lvt l=20n nfin=24
nlna vdd outn ls 0 nmos_lvt l=20n nfin=24
nlnb vdd outn ls 0 nmos_lvt l=20n nfin=24
cwp outp 0 'max(0.15f, 0.2f*40)*cscale*wirescale'
cwn outn 0 'max(0.15f, 0.2f*40)*cscale*wirescale'
vls ls 0 0.2

* loop opened at the sense inputs
voffsetb sigb ctle dc 10m
rcpb sigb inpb '205*rscale'
rcnb ctle innb '205*rscale'
xfirstb inpb innb midpb midnb nbg vdd 0 gain_cell
xsecondb midpb midnb outpb outnb nbg vdd 0 gain_cell
xoffsetb senpb sennb inpb innb nbd vdd 0 doc
cmidpb midpb 0 'max(0.15f, 0.2f*20)*cscale*wirescale'
cmidnb midnb 0 'max(0.15f, 0.2f*20)*cscale*wirescale'
nlpc vdd outpb ls 0 nmos_lvt l=20n nfin=24
nlpd vdd outpb ls 0 nmos_lvt l=20n nfin=24
nlnc vdd outnb ls 0 nmos_lvt l=20n nfin=24
nlnd vdd outnb ls 0 nmos_lvt l=20n nfin=24
cwpb outpb 0 'max(0.15f, 0.2f*40)*cscale*wirescale'
cwnb outnb 0 'max(0.15f, 0.2f*40)*cscale*wirescale'

* sense inputs held at the output common mode
vsense senpb sennb dc 0
vsensecm sennb 0 {vdd-0.165}

.options noopiter rshunt=1e12

.control
op
let doc_current_ma = 1000*(@n.xstage.xoffset.n9[ids]+@n.xstage.xoffset.n10[ids]+@n.xstage.xoffset.n11[ids]+@n.xstage.xoffset.n12[ids])
let subtract_p_ua = 1e6*@n.xstage.xoffset.n7[ids]
let subtract_n_ua = 1e6*@n.xstage.xoffset.n8[ids]
let input_cm = (v(inp)+v(inn))/2
let output_cm = (v(outp)+v(outn))/2
let closed_offset_mv = 1000*(v(outp)-v(outn))
let open_offset_mv = 1000*(v(outpb)-v(outnb))
let loop_gain = open_offset_mv/closed_offset_mv - 1
let filter_cm = (v(xstage.xoffset.fp)+v(xstage.xoffset.fn))/2
let subtract_tail_mv = 1000*(v(xstage.xoffset.ts)-@n.xstage.xoffset.n12[vdssat])
print doc_current_ma subtract_p_ua subtract_n_ua input_cm output_cm filter_cm subtract_tail_mv
print closed_offset_mv open_offset_mv loop_gain

* loop gain as the slope from sense input to gain-stage output
dc vsense -2m 2m 1m
let slope = deriv(v(outpb)-v(outnb))
meas dc loop_slope find slope at=0
let loop_gain_slope = -loop_slope
print loop_gain_slope

ac dec 20 1 1e11
let response = db(v(outp)-v(outn))
meas ac midband_db find response at=1e8
let low_edge = midband_db - 3
meas ac low_corner_hz when response=low_edge rise=1
meas ac high_corner_hz when response=low_edge fall=last
.endc
.end
