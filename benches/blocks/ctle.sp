ctle design deck
.include $ROOT/channel/channel.sp
.param wirescale=1
.param b2=0 b1=0 b0=0 calon=0

* supplies and bias
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ibias vdd nb {20u/rscale}
N0 nb nb 0 0 nmos_lvt l=20n nfin=4

* bench transmitter through the channel: seven ones, seven zeros, the longest runs of PRBS7
* the wave starts at its mean, so the channel's coupling capacitors start charged to it
vtxp txe_p 0 dc 0 ac 0.5 pwl(0 0 0.1n 0 0.133n 0.225 0.66n 0.225 0.693n -0.225 1.22n -0.225 1.253n 0.225 r=0.133n)
vtxn txe_n 0 dc 0 ac -0.5 pwl(0 0 0.1n 0 0.133n -0.225 0.66n -0.225 0.693n 0.225 1.22n 0.225 1.253n -0.225 r=0.133n)
rtxp txe_p txp 50
rtxn txe_n txn 50
xchannel txp txn padp padn channel
xterm padp padn inp inn vdd 0 rx_term

* codes
vc2 code2 0 {b2*vdd}
vc1 code1 0 {b1*vdd}
vc0 code0 0 {b0*vdd}
vcal cal 0 {calon*vdd}

x1 inp inn outp outn code2 code1 code0 cal nb vddc 0 ctle

* offset loop sinks and gain cell input replica
idp outp 0 {50u/rscale}
idn outn 0 {50u/rscale}
N5 vdd outp gsrc 0 nmos_lvt l=20n nfin=16
N6 vdd outn gsrc 0 nmos_lvt l=20n nfin=16
vgsrc gsrc 0 0.2

* the same cell with ideal tails: its own tails are off (nb at 0) and two ideal sources
* set to the real tail current take their place
vip ideal_sp 0 dc 0 ac 0.5
vin ideal_sn 0 dc 0 ac -0.5
rip ideal_sp ideal_tp 50
rin ideal_sn ideal_tn 50
cip ideal_tp ideal_padp 1u
cin ideal_tn ideal_padn 1u
xterm2 ideal_padp ideal_padn inp2 inn2 vdd 0 rx_term
x2 inp2 inn2 outp2 outn2 code2 code1 code0 cal 0 vddc 0 ctle
itaila x2.sa 0 1m
itailb x2.sb 0 1m
idp2 outp2 0 {50u/rscale}
idn2 outn2 0 {50u/rscale}
N52 vdd outp2 gsrc 0 nmos_lvt l=20n nfin=16
N62 vdd outn2 gsrc 0 nmos_lvt l=20n nfin=16

.control
set num_threads=1

* operating point, tail headroom at rest
op
let output_cm_mv = 1000*(v(outp)+v(outn))/2
let input_cm_mv = 1000*(v(inp)+v(inn))/2
let supply_ma = -1000*i(vddc)
let tail_current_ma = 1000*@n.x1.n3[ids]*56
let tail_a_rest_mv = 1000*(v(x1.sa) - @n.x1.n3[vdssat])
let tail_b_rest_mv = 1000*(v(x1.sb) - @n.x1.n4[vdssat])
print output_cm_mv input_cm_mv supply_ma tail_current_ma tail_a_rest_mv tail_b_rest_mv
set normal_cm = "$&output_cm_mv"
let tail_amps = @n.x1.n3[ids]*56
set tail_amps = "$&tail_amps"
let tail_rest_mv = min(tail_a_rest_mv, tail_b_rest_mv)
set tail_rest = "$&tail_rest_mv"

* each code, and the ideal-tail copy beside it
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam b2=$b2
      alterparam b1=$b1
      alterparam b0=$b0
      reset
      alter itaila dc = $tail_amps
      alter itailb dc = $tail_amps
      ac dec 50 1e6 50e9
      let gain = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
      let ideal = db(v(outp2)-v(outn2)) - db(v(inp2)-v(inn2))
      meas ac dc find gain at=1e6
      meas ac top max gain
      let slope = deriv(gain)
      meas ac ftop when slope=0 fall=1
      meas ac ideal_dc find ideal at=1e6
      meas ac ideal_top max ideal
      let code = 4*$b2 + 2*$b1 + $b0
      set code = "$&code"
      let peaking_db_c$code = top - dc
      let peak_ghz_c$code = ftop/1e9
      let dc_gain_db_c$code = dc
      let ideal_peaking_db_c$code = ideal_top - ideal_dc
      print dc_gain_db_c$code peaking_db_c$code peak_ghz_c$code ideal_peaking_db_c$code
    end
  end
end
let peaking_gap_db = ideal_peaking_db_c7 - peaking_db_c7
print peaking_gap_db

* tail headroom on the longest runs through the channel, code 7
save all @n.x1.n3[vdssat] @n.x1.n4[vdssat] @n.x1.n1[vdssat] @n.x1.n2[vdssat]
tran 2p 9n
let tail_a = v(x1.sa) - @n.x1.n3[vdssat]
let tail_b = v(x1.sb) - @n.x1.n4[vdssat]
let pair_a = v(outn) - v(x1.sa) - @n.x1.n1[vdssat]
let pair_b = v(outp) - v(x1.sb) - @n.x1.n2[vdssat]
meas tran tail_a_min min tail_a from=5n
meas tran tail_b_min min tail_b from=5n
meas tran pair_a_min min pair_a from=5n
meas tran pair_b_min min pair_b from=5n
let vid = v(inp)-v(inn)
meas tran input_pp pp vid from=5n
let tail_a_data_mv = 1000*tail_a_min
let tail_b_data_mv = 1000*tail_b_min
let pair_a_data_mv = 1000*pair_a_min
let pair_b_data_mv = 1000*pair_b_min
let input_mvppd = 1000*input_pp
let tail_headroom_mv = min(min(tail_a_data_mv, tail_b_data_mv), $tail_rest)
print input_mvppd tail_a_data_mv tail_b_data_mv pair_a_data_mv pair_b_data_mv tail_headroom_mv

* data left at the outputs in cal, on the same runs
* the step is held to 1 ps, because at ff the run stalled on a vanishing step at 8.5 ns with only the 2 ps print step
alterparam calon=1
reset
op
let cal_cm_shift_mv = 1000*(v(outp)+v(outn))/2 - $normal_cm
print cal_cm_shift_mv
tran 2p 9n 0 1p
let vod = v(outp)-v(outn)
meas tran leak_pp pp vod from=5n
let cal_leak_mvppd = 1000*leak_pp
print cal_leak_mvppd
echo "deck complete"
.endc
.end
