* gain stage in the lane's path with its CTLE, bias and both dfe halves, and the bench's two
* transmitters; included by the gainstage and offset_loop decks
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
+ 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 nb_sum nb_ref vdd 0 dfe_half
xodd sp sn 0 edp edn odp odn eop eon
+ 0 0 0 0 0 0 0 0 0 0 0 0 0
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
