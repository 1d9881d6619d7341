gain stage in the lane's path, loaded by both dfe halves
.include $ROOT/benches/gainstage_circuit.inc

.control
save all
+ @n.xafe.xgain.xfirst.n11[vdssat] @n.xafe.xgain.xfirst.n14[vdssat] @n.xafe.xgain.xfirst.n12[vdssat]
+ @n.xafe.xgain.xfirst.n13[vdssat] @n.xafe.xgain.xfirst.n15[vdssat]
+ @n.xafe.xgain.xsecond.n11[vdssat] @n.xafe.xgain.xsecond.n14[vdssat] @n.xafe.xgain.xsecond.n12[vdssat]
+ @n.xafe.xgain.xsecond.n13[vdssat] @n.xafe.xgain.xsecond.n15[vdssat]
+ @n.xafe.xgain.xoffset.n9[vdssat] @n.xafe.xgain.xoffset.n10[vdssat]
+ @n.xafe.xgain.xoffset.n12[vdssat] @n.xafe.xgain.xoffset.n13[vdssat]

* gain at the stage pins; the offset loop is the offset_loop deck's
ac dec 20 1 1e11
let stage = db((v(sp)-v(sn))/(v(xafe.cp)-v(xafe.cn)))
wrdata ac_varactors.txt stage
meas ac gain_db find stage at=1e8
let edge = gain_db - 3
meas ac high_corner when stage=edge fall=last
let bandwidth_ghz = high_corner/1e9
print gain_db bandwidth_ghz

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
let doc_subtract_p = v(xafe.xgain.xoffset.tsp)-@n.xafe.xgain.xoffset.n12[vdssat]
let doc_subtract_n = v(xafe.xgain.xoffset.tsn)-@n.xafe.xgain.xoffset.n13[vdssat]
let tail_headroom_mv = 1e6
foreach tail first_in_a first_in_b first_out first_feedback_a first_feedback_b second_in_a second_in_b second_out second_feedback_a second_feedback_b doc_first doc_second doc_subtract_p doc_subtract_n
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
