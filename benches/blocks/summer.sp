summer design deck
.param wirescale=1
* go straight to gmin stepping, because a failed first newton pass left
* some operating points on a wrong solution at ff
.option noopiter
.param code1=63 code2=0 d1lvl=1 d2lvl=1 vdiff=0

xsum inp inn outp outn d1p d1n d2p d2n
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ nb vdd vss summer

vdd vdd 0 {vdd}
vss vss 0 0

* bias
ibias vdd nb {20u/rscale}
nbias nb nb vss vss nmos_lvt l=20n nfin=4

* gain stage output, 200 ohm per side
vcm cm 0 0.5
vstep vd 0 dc {vdiff} ac 1
einp srcp cm vd 0 0.5
einn srcn cm vd 0 -0.5
rinp srcp inp 200
rinn srcn inn 200

* tap bits from kit inverters
va1 d1a 0 dc {vdd*(1-d1lvl)} pulse({vdd} 0 200p 15p 15p 1n 2n)
vb1 d1b 0 dc {vdd*d1lvl} pulse(0 {vdd} 200p 15p 15p 1n 2n)
xi1 vss vdd d1a d1p INVx3_ASAP7_75t_L
xi2 vss vdd d1b d1n INVx3_ASAP7_75t_L
va2 d2a 0 dc {vdd*(1-d2lvl)}
vb2 d2b 0 dc {vdd*d2lvl}
xi3 vss vdd d2a d2p INVx3_ASAP7_75t_L
xi4 vss vdd d2b d2n INVx3_ASAP7_75t_L

* codes
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vc15 tap1_5 0 {vdd*bit(code1, 5)}
vc14 tap1_4 0 {vdd*bit(code1, 4)}
vc13 tap1_3 0 {vdd*bit(code1, 3)}
vc12 tap1_2 0 {vdd*bit(code1, 2)}
vc11 tap1_1 0 {vdd*bit(code1, 1)}
vc10 tap1_0 0 {vdd*bit(code1, 0)}
vc25 tap2_5 0 {vdd*bit(code2, 5)}
vc24 tap2_4 0 {vdd*bit(code2, 4)}
vc23 tap2_3 0 {vdd*bit(code2, 3)}
vc22 tap2_2 0 {vdd*bit(code2, 2)}
vc21 tap2_1 0 {vdd*bit(code2, 1)}
vc20 tap2_0 0 {vdd*bit(code2, 0)}

* two strongarm input gates and 30 um of wire per output
vsa sa 0 0.25
vld ld 0 {vdd}
nlp1 ld outp sa vss nmos_lvt l=20n nfin=8
nlp2 ld outp sa vss nmos_lvt l=20n nfin=8
nln1 ld outn sa vss nmos_lvt l=20n nfin=8
nln2 ld outn sa vss nmos_lvt l=20n nfin=8
cwp outp 0 {6f*cscale*wirescale}
cwn outn 0 {6f*cscale*wirescale}

.control
set num_threads=1

* operating point with both taps at full scale
op
let out_cm_mV = 1000*(v(outp) + v(outn))/2
let supply_mA = -1000*i(vdd)
print out_cm_mV supply_mA
print v(xsum.sp) v(xsum.tap1s) v(xsum.tap2s)

* tap weights at codes 0, 1, 32 and 63
foreach code 0 1 32 63
  alterparam code2 = 0
  alterparam code1 = $code
  alterparam d1lvl = 1
  reset
  op
  let high = v(outp) - v(outn)
  set high = $&high
  alterparam d1lvl = 0
  reset
  op
  let low = v(outp) - v(outn)
  let weight = 1000*(low - $high)/2
  let lsb = weight/max(1, $code)
  let cm = 1000*(v(outp) + v(outn))/2
  echo tap1_weight_mV_code$code = $&weight
  echo tap1_lsb_mV_code$code = $&lsb
  echo tap1_out_cm_mV_code$code = $&cm
end

foreach code 0 1 32 63
  alterparam code1 = 0
  alterparam code2 = $code
  alterparam d2lvl = 1
  reset
  op
  let high = v(outp) - v(outn)
  set high = $&high
  alterparam d2lvl = 0
  reset
  op
  let low = v(outp) - v(outn)
  let weight = 1000*(low - $high)/2
  let lsb = weight/max(1, $code)
  let cm = 1000*(v(outp) + v(outn))/2
  echo tap2_weight_mV_code$code = $&weight
  echo tap2_lsb_mV_code$code = $&lsb
  echo tap2_out_cm_mV_code$code = $&cm
end

* small-signal gain and bandwidth
alterparam code1 = 0
alterparam code2 = 0
alterparam d1lvl = 1
alterparam d2lvl = 1
reset
ac dec 40 100meg 200g
let gain = abs((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain_source = abs(v(outp) - v(outn))
let gain_db = db(gain)
let gain_source_db = db(gain_source)
meas ac gain_dc find gain_db at=100meg
meas ac gain_source_dc find gain_source_db at=100meg
let edge = gain_dc - 3
let edge_source = gain_source_dc - 3
meas ac bw3db_hz when gain_db=$&edge fall=1
meas ac bw3db_source_hz when gain_source_db=$&edge_source fall=1
let input_ratio = abs((v(inp) - v(inn))/v(vd))
meas ac bw_input_hz when input_ratio=0.7071 fall=1

* 1 db compression against the input at the pins, taps cleared
save all @n.xsum.n1[vdssat] @n.xsum.n2[vdssat] @n.xsum.n3[vdssat] @n.xsum.n4[vdssat]
+ @n.xsum.n36[vdssat] @n.xsum.n68[vdssat]
dc vstep 0.01 0.8 0.005
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let slope = vout[0]/vin[0]
let compression = vout/(vin*slope)
meas dc vin_1db_peak when compression=0.8913 fall=1
meas dc vout_1db_peak find vout when compression=0.8913 fall=1
let vin_1db_mvppd = 2000*vin_1db_peak
let vout_1db_mvppd = 2000*vout_1db_peak
print vin_1db_mvppd vout_1db_mvppd
meas dc compression_at_450 find compression when vin=0.225
meas dc tail_vds_min_sp min v(xsum.sp) from=0.01 to=0.45
meas dc tail_vds_min_sn min v(xsum.sn) from=0.01 to=0.45
let main_margin = 1000*min(v(outn) - v(xsum.sp) - @n.xsum.n1[vdssat], v(outp) - v(xsum.sn) - @n.xsum.n2[vdssat])
let tail_margin = 1000*min(v(xsum.sp) - @n.xsum.n3[vdssat], v(xsum.sn) - @n.xsum.n4[vdssat])
meas dc main_pair_margin_mv find main_margin when vin=0.225
meas dc main_tail_margin_mv find tail_margin when vin=0.225

* both taps at full scale into the output that the input pulls down, up to
* 450 mVppd at the output, for the lowest output and each device's margin
alterparam code1 = 63
alterparam code2 = 63
alterparam d1lvl = 0
alterparam d2lvl = 0
reset
dc vstep 0 0.3 0.0025
let vout = v(outp) - v(outn)
let lowest = 1000*v(outn)
let main_margin = 1000*(v(outn) - v(xsum.sp) - @n.xsum.n1[vdssat])
let tail_margin = 1000*min(v(xsum.sp) - @n.xsum.n3[vdssat], v(xsum.sn) - @n.xsum.n4[vdssat])
let tap_margin = 1000*min(v(xsum.tap1_cell5) - @n.xsum.n36[vdssat], v(xsum.tap2_cell5) - @n.xsum.n68[vdssat])
meas dc lowest_output_mv find lowest when vout=0.225
meas dc main_pair_margin_taps_mv find main_margin when vout=0.225
meas dc main_tail_margin_taps_mv find tail_margin when vout=0.225
meas dc tap_tail_margin_mv find tap_margin when vout=0.225

* tap-1 settling after a d1 edge with tap1 at 63
alterparam code2 = 0
alterparam d1lvl = 0
reset
tran 0.25p 600p
let diff = v(outp) - v(outn)
meas tran before find diff at=190p
meas tran after find diff at=590p
let target = before + 0.9*(after - before)
let vdd_half = v(vdd)[0]/2
let vdd_lo = v(vdd)[0]/10
let vdd_hi = 0.9*v(vdd)[0]
meas tran settle_90_s trig v(d1p) val=$&vdd_half rise=1 targ diff val=$&target fall=1
meas tran d1_edge_10_90_s trig v(d1p) val=$&vdd_lo rise=1 targ v(d1p) val=$&vdd_hi rise=1
.endc
.end
