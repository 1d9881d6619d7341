ctle design deck
.param b2=0 b1=0 b0=0 calon=0 vac=1

* supplies and bias
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ibias vdd nb {20u/rscale}
N0 nb nb 0 0 nmos_lvt l=20n nfin=4

* data source, 50 ohm per side, terminated to the centre tap
vsp sp 0 dc 0.5 ac {0.5*vac} pulse(0.275 0.725 0 15p 15p 65p 160p)
vsn sn 0 dc 0.5 ac {-0.5*vac} pulse(0.725 0.275 0 15p 15p 65p 160p)
rsp sp inp 50
rsn sn inn 50
rtp inp ct 50
rtn inn ct 50
vct ct 0 0.5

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

.control
set num_threads=1

* the 20 um route to the gain cell is the wire load inside the cell
op
let output_cm_mv = 1000*(v(outp)+v(outn))/2
let supply_ma = -1000*i(vddc)
print output_cm_mv supply_ma
set normal_cm = "$&output_cm_mv"

foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam b2=$b2
      alterparam b1=$b1
      alterparam b0=$b0
      reset
      ac dec 50 1e6 50e9
      let gain = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
      meas ac dc find gain at=1e6
      meas ac top max gain
      let slope = deriv(gain)
      meas ac ftop when slope=0 fall=1
      let code = 4*$b2 + 2*$b1 + $b0
      set code = "$&code"
      let peaking_db_c$code = top - dc
      let peak_ghz_c$code = ftop/1e9
      let dc_gain_db_c$code = dc
      print dc_gain_db_c$code peaking_db_c$code peak_ghz_c$code
    end
  end
end

* cal leakage, code 7, 450 mVppd at the pins
alterparam calon=1
reset
op
let cal_cm_shift_mv = 1000*(v(outp)+v(outn))/2 - $normal_cm
print cal_cm_shift_mv
tran 0.5p 2n
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
meas tran input_pp pp vid from=1n to=2n
meas tran leak_pp pp vod from=1n to=2n
let cal_leak_mvppd = 1000*leak_pp
let input_mvppd = 1000*input_pp
print input_mvppd cal_leak_mvppd

* same pattern with the signal pair on
alterparam calon=0
reset
tran 0.5p 2n
let vod = v(outp)-v(outn)
meas tran data_pp pp vod from=1n to=2n
let data_mvppd = 1000*data_pp
print data_mvppd
echo "deck complete"
.endc
.end
