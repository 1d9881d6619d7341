gain stage in the lane's path, loaded by both dfe halves
.param wirescale=1
.include $ROOT/spice/gain_stage.sp
.include $ROOT/spice/rx_afe.sp
.include $ROOT/spice/dfe_half.sp
.include $ROOT/channel/channel.sp
.include $ROOT/benches/prbs7_source.inc
vdd vdd 0 {vdd}

* bandgap input through 1 kohm, as in the lane
vbg vbg_source 0 0.4
rbg vbg_source vbg 1k
xbias vbg nb_ctle nb_gain nb_doc nb_sum nb_ref vdd 0 rx_bias

* bench transmitter, 50 ohm per side, module coupling capacitors
* the ramp is slow against the stage and fast against the offset loop, so it traces the
* stage's transfer curve with the loop closed
* the CTLE's input divider passes 0.65 of the pad swing at low frequency, so the ramp runs to
* 1 V a side to carry the stage well past its compression point
vtxp txe_p 0 dc 0 ac 0.5 pwl(0 0 0.2n 0 1.2n -1 21.2n 1)
vtxn txe_n 0 dc 0 ac -0.5 pwl(0 0 0.2n 0 1.2n 1 21.2n -1)
rtxp txe_p txp 50
rtxn txe_n txn 50
cacp txp padp 100n
cacn txn padn 100n

* PRBS7 transmitter, 50 ohm per side, through the channel and its own coupling capacitors
* both ends of the channel stay cut off by 1 Tohm until the PRBS7 runs, so the other runs see the pads as before
* the source holds the pattern's mean through the operating point, so the coupling and the offset loop start settled
rprbsp prbs_p chp 1e12
rprbsn prbs_n chn 1e12
xchannel chp chn linkp linkn channel
rlinkp linkp padp 1e12
rlinkn linkn padn 1e12

* ctle code pins at vdd times their gain, low but in the PRBS7 runs
* code 0 has the highest low-frequency gain, since each code bit shunts the CTLE's input divider,
* and the active stage's DC gain does not move with the code, so the ramp at code 0 traces the stage
ecode2 code2 0 vdd 0 0
ecode1 code1 0 vdd 0 0
ecode0 code0 0 vdd 0 0
xafe padp padn sp sn code2 code1 code0 0 nb_ctle nb_gain nb_doc vdd 0 rx_afe

* both halves with their slicers in reset and the taps cleared
xeven sp sn 0 odp odn edp edn eep een
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 nb_sum nb_ref vdd 0 dfe_half
xodd sp sn 0 edp edn odp odn eop eon
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 nb_sum nb_ref vdd 0 dfe_half

* routes as in the lane
csp sp 0 'max(0.15f, 0.2f*60)*cscale*wirescale'
csn sn 0 'max(0.15f, 0.2f*60)*cscale*wirescale'
cnbctle nb_ctle 0 'max(0.15f, 0.2f*100)*cscale*wirescale'
cnbgain nb_gain 0 'max(0.15f, 0.2f*100)*cscale*wirescale'
cnbdoc nb_doc 0 'max(0.15f, 0.2f*100)*cscale*wirescale'
cnbsum nb_sum 0 'max(0.15f, 0.2f*150)*cscale*wirescale'
cnbref nb_ref 0 'max(0.15f, 0.2f*150)*cscale*wirescale'

* the varactors and the slicers' latches have no dc path at the all-zero first guess
.options noopiter rshunt=1e10

.control
save all
+ @n.xafe.xgain.xfirst.n11[vdssat] @n.xafe.xgain.xfirst.n14[vdssat] @n.xafe.xgain.xfirst.n12[vdssat]
+ @n.xafe.xgain.xfirst.n13[vdssat] @n.xafe.xgain.xfirst.n15[vdssat]
+ @n.xafe.xgain.xsecond.n11[vdssat] @n.xafe.xgain.xsecond.n14[vdssat] @n.xafe.xgain.xsecond.n12[vdssat]
+ @n.xafe.xgain.xsecond.n13[vdssat] @n.xafe.xgain.xsecond.n15[vdssat]
+ @n.xafe.xgain.xoffset.n9[vdssat] @n.xafe.xgain.xoffset.n10[vdssat] @n.xafe.xgain.xoffset.n11[vdssat]
+ @n.xafe.xgain.xoffset.n12[vdssat] @n.xafe.xgain.xoffset.n13[vdssat]

* gain at the stage pins, and the loop seen from the ctle input
* the path gain at 1 Hz is its mid-band gain divided by one plus the loop gain
ac dec 20 1 1e11
let stage = db((v(sp)-v(sn))/(v(xafe.cp)-v(xafe.cn)))
let path = db((v(sp)-v(sn))/(v(xafe.inp)-v(xafe.inn)))
wrdata ac_varactors.txt stage
meas ac gain_db find stage at=1e8
let edge = gain_db - 3
meas ac high_corner when stage=edge fall=last
let bandwidth_ghz = high_corner/1e9
meas ac path_dc find path at=1
meas ac path_mid find path at=1e7
let loop_gain = 10^((path_mid - path_dc)/20) - 1
let path_edge = path_mid - 3
meas ac low_corner when path=path_edge rise=1
let loop_corner_khz = low_corner/1e3
print gain_db bandwidth_ghz loop_gain loop_corner_khz

* transfer curve on the ramp, both sides
tran 10p 21.2n
let vin = v(xafe.cp)-v(xafe.cn)
let vout = v(sp)-v(sn)
let slope = deriv(vout)/deriv(vin)
meas tran small_gain find slope when vin=0 from=1.5n
let ratio = vout/(small_gain*vin)
meas tran negative_in find vin when ratio=0.891 rise=1 from=1.5n
meas tran negative_out find vout when ratio=0.891 rise=1 from=1.5n
meas tran positive_in find vin when ratio=0.891 fall=last from=1.5n
meas tran positive_out find vout when ratio=0.891 fall=last from=1.5n
let compression_mvppd = 2000*min(-negative_out, positive_out)

* linear range, where the incremental gain stays within 1 dB of its value at zero
* an edge on the wrong side of zero gives no range
let gain_ratio = slope/small_gain
let outside = (gain_ratio gt 1.122) + (gain_ratio lt 0.891)
meas tran zero_time when vin=0 from=1.5n
meas tran negative_edge when outside=0.5 cross=last from=1.5n to=zero_time
meas tran positive_edge when outside=0.5 cross=1 from=zero_time
meas tran negative_linear find vout at=negative_edge
meas tran positive_linear find vout at=positive_edge
let linear_range_mvppd = 2000*min(-negative_linear, positive_linear)
if negative_edge ge zero_time | positive_edge le zero_time | negative_linear ge 0 | positive_linear le 0
  let linear_range_mvppd = 0
end
print linear_range_mvppd

* tail headroom up to the compression point on either side
let inside = (vin ge negative_in) * (vin le positive_in)
let first_in_a = v(xafe.xgain.xfirst.tina)-@n.xafe.xgain.xfirst.n11[vdssat]
let first_in_b = v(xafe.xgain.xfirst.tinb)-@n.xafe.xgain.xfirst.n14[vdssat]
let first_out = v(xafe.xgain.xfirst.tout)-@n.xafe.xgain.xfirst.n12[vdssat]
let first_feedback_a = v(xafe.xgain.xfirst.tfba)-@n.xafe.xgain.xfirst.n13[vdssat]
let first_feedback_b = v(xafe.xgain.xfirst.tfbb)-@n.xafe.xgain.xfirst.n15[vdssat]
let second_in_a = v(xafe.xgain.xsecond.tina)-@n.xafe.xgain.xsecond.n11[vdssat]
let second_in_b = v(xafe.xgain.xsecond.tinb)-@n.xafe.xgain.xsecond.n14[vdssat]
let second_out = v(xafe.xgain.xsecond.tout)-@n.xafe.xgain.xsecond.n12[vdssat]
let second_feedback_a = v(xafe.xgain.xsecond.tfba)-@n.xafe.xgain.xsecond.n13[vdssat]
let second_feedback_b = v(xafe.xgain.xsecond.tfbb)-@n.xafe.xgain.xsecond.n15[vdssat]
let doc_first = v(xafe.xgain.xoffset.ta)-@n.xafe.xgain.xoffset.n9[vdssat]
let doc_second = v(xafe.xgain.xoffset.tb)-@n.xafe.xgain.xoffset.n10[vdssat]
let doc_third = v(xafe.xgain.xoffset.tc)-@n.xafe.xgain.xoffset.n11[vdssat]
let doc_subtract_p = v(xafe.xgain.xoffset.tsp)-@n.xafe.xgain.xoffset.n12[vdssat]
let doc_subtract_n = v(xafe.xgain.xoffset.tsn)-@n.xafe.xgain.xoffset.n13[vdssat]
let tail_headroom_mv = 1e6
foreach tail first_in_a first_in_b first_out first_feedback_a first_feedback_b second_in_a second_in_b second_out second_feedback_a second_feedback_b doc_first doc_second doc_third doc_subtract_p doc_subtract_n
  let headroom_{$tail}_mv = 1000*vecmin($tail + 1 - inside)
  print headroom_{$tail}_mv
  let tail_headroom_mv = min(tail_headroom_mv, headroom_{$tail}_mv)
end
print compression_mvppd tail_headroom_mv

* output on PRBS7 against the compression point
* training picks the code on the lane's eye, which a deck cannot know, so every code is run and the worst one is held
* the channel's coupling capacitors take the place of the ramp transmitter's, which is cut off
set compression = "$&compression_mvppd"
set linear_range = "$&linear_range_mvppd"
set worst_headroom = 1000
set worst_margin = 1000
alter rtxp = 1e12
alter rtxn = 1e12
alter rprbsp = 50
alter rprbsn = 50
alter rlinkp = 1m
alter rlinkn = 1m
foreach code 0 1 2 3 4 5 6 7
  let code_value = $code
  let code_msb = floor(code_value/4)
  let code_middle = floor(code_value/2) - 2*code_msb
  let code_lsb = code_value - 2*floor(code_value/2)
  alter ecode2 gain = $&code_msb
  alter ecode1 gain = $&code_middle
  alter ecode0 gain = $&code_lsb

  * 10 ps steps put the swing at the stage input 0.7% above that of 5 ps steps, and 20 ps put it 4% above,
  * which a linear stage would carry to its output
  tran 10p $&prbs_window_stop
  let prbs_output = v(sp)-v(sn)
  meas tran prbs_peak_to_peak pp prbs_output from=prbs_window_start to=prbs_window_stop
  meas tran prbs_mean avg prbs_output from=prbs_window_start to=prbs_window_stop
  let prbs_output_mvppd_c{$code} = 1000*prbs_peak_to_peak
  let prbs_output_mean_mv_c{$code} = 1000*prbs_mean
  let prbs_output_rest_mv_c{$code} = 1000*prbs_output[0]

  * meas reads a run that stopped short over what it reached, so such a run fails the row
  if time[length(time)-1] ge prbs_window_stop - 1p
    let linear_headroom_db_c{$code} = 20*log10($compression/prbs_output_mvppd_c{$code})
    let linear_margin_db_c{$code} = 20*log10(max($linear_range, 1e-6)/prbs_output_mvppd_c{$code})
  else
    echo PRBS7 run of code $code stopped short of its window
    let linear_headroom_db_c{$code} = -1000
    let linear_margin_db_c{$code} = -1000
  end
  print prbs_output_mvppd_c{$code} linear_headroom_db_c{$code} linear_margin_db_c{$code} prbs_output_mean_mv_c{$code} prbs_output_rest_mv_c{$code}
  let worst = min($worst_headroom, linear_headroom_db_c{$code})
  set worst_headroom = "$&worst"
  let worst = min($worst_margin, linear_margin_db_c{$code})
  set worst_margin = "$&worst"
end
let linear_headroom_db = $worst_headroom
let linear_margin_db = $worst_margin
print linear_headroom_db linear_margin_db

alter rtxp = 50
alter rtxn = 50
alter rprbsp = 1e12
alter rprbsn = 1e12
alter rlinkp = 1e12
alter rlinkn = 1e12
alter ecode2 gain = 0
alter ecode1 gain = 0
alter ecode0 gain = 0

* output offset for a 10 mV threshold shift on one input device
alter @n.xafe.xgain.xfirst.n1[delvtrand] = 0.01
op
let output_offset_mv = 1000*(v(sp)-v(sn))
print output_offset_mv

* the loop gain above is read from magnitudes, so a loop fed back with the wrong
* sign still shows one; the share of the offset removed tells them apart
let offset_removed_pct = 100*(1 - abs(output_offset_mv)/(10*10^(ac1.gain_db/20)))
print offset_removed_pct
alter @n.xafe.xgain.xfirst.n1[delvtrand] = 0

* varactors cut to one fin, with the junctions of one fin
foreach varactor xfirst.n7 xfirst.n8 xfirst.n9 xfirst.n10 xsecond.n7 xsecond.n8 xsecond.n9 xsecond.n10
  alter @n.xafe.xgain.{$varactor}[nfin] = 1
  alter @n.xafe.xgain.{$varactor}[asej] = 1.458e-15
  alter @n.xafe.xgain.{$varactor}[adej] = 1.458e-15
  alter @n.xafe.xgain.{$varactor}[psej] = 162e-9
  alter @n.xafe.xgain.{$varactor}[pdej] = 162e-9
end
ac dec 20 1e8 1e11
let bare = db((v(sp)-v(sn))/(v(xafe.cp)-v(xafe.cn)))
wrdata ac_bare.txt bare
meas ac bare_gain find bare at=1e8
let bare_edge = bare_gain - 3
meas ac bare_corner when bare=bare_edge fall=last
let varactor_widening_pct = 100*(ac1.high_corner/bare_corner - 1)
print varactor_widening_pct
.endc
.end
