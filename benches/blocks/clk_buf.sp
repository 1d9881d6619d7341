clk_buf design deck: clock receiver on an imperfect bench clock, with gate replicas of its loads

* wire loads at their drawn estimate; signoff's --at sets other scales
.param wirescale=1

vbuf vddbuf 0 {vdd}
vbench vddbench 0 {vdd}

* half-rate clock through 50 ohm per side, as a real source gives it: ckinn
* 3 ps late and at two thirds of the swing of ckinp, about the same 0.35 V
vckp ckp_source 0 pulse(0.2 0.5 0 20p 20p 60p 160p)
vckn ckn_source 0 pulse(0.45 0.25 3p 20p 20p 60p 160p)
rckp ckp_source ckinp 50
rckn ckn_source ckinn 50
xbuf ckinp ckinn ck0 ck180 vddbuf 0 clk_buf

* ck0 carries two strongarms, 18 demux flops and 5 divider flops, ck180 two strongarms and 2 flops
N1 0 ck0 0 0 nmos_lvt l=20n nfin=174
N2 vddbench ck0 vddbench vddbench pmos_lvt l=20n nfin=174
N3 0 ck180 0 0 nmos_lvt l=20n nfin=102
N4 vddbench ck180 vddbench vddbench pmos_lvt l=20n nfin=102

* routes to the slicers, demuxes and divider, as the lane level draws them
cck0 ck0 0 'max(0.15f, 0.2f*100)*cscale*wirescale'
cck180 ck180 0 'max(0.15f, 0.2f*100)*cscale*wirescale'

.control
tran 0.5p 4n
meas tran vsupply find v(vddbuf) at=100p
let half = vsupply/2
let input = v(ckinp) - v(ckinn)

* ck0 delay after the differential input crosses
meas tran cross_500p when input=0 rise=1 from=0.5n
meas tran rise_500p when v(ck0)=half rise=1 from=cross_500p
meas tran cross_1n when input=0 rise=1 from=1n
meas tran rise_1n when v(ck0)=half rise=1 from=cross_1n
meas tran cross_2n when input=0 rise=1 from=2n
meas tran rise_2n when v(ck0)=half rise=1 from=cross_2n
let delay_500p = rise_500p - cross_500p
let delay_1n = rise_1n - cross_1n
let delay_2n = rise_2n - cross_2n

* settled clock
meas tran input_cross when input=0 rise=1 from=3n
meas tran ck0_rise when v(ck0)=half rise=1 from=input_cross
meas tran ck0_fall when v(ck0)=half fall=1 from=ck0_rise
meas tran ck0_next when v(ck0)=half rise=1 from=ck0_fall
meas tran ck180_fall when v(ck180)=half fall=1 from=input_cross
meas tran ck180_rise when v(ck180)=half rise=1 from=ck180_fall
meas tran ck180_next when v(ck180)=half fall=1 from=ck180_rise
let period = ck0_next - ck0_rise
let ck0_duty = (ck0_fall - ck0_rise)/period
let ck180_duty = (ck180_next - ck180_rise)/period
let edge_skew = ck0_rise - ck180_fall
let ck180_after_ck0 = ck180_rise - ck0_rise
let phase_error = ck180_after_ck0 - period/2
let delay = ck0_rise - input_cross
let delay_drift = delay - delay_1n

* spacing over the next three periods, each against half of 160 ps
let worst = abs(phase_error)
let k = 1
while k le 3
  let from = ck0_rise + k * 160p - 20p
  meas tran next_ck0 when v(ck0)=half rise=1 from=from
  meas tran next_ck180 when v(ck180)=half rise=1 from=next_ck0
  let error = abs(next_ck180 - next_ck0 - 80p)
  if error gt worst
    let worst = error
  end
  let k = k + 1
end

meas tran ck0_low min v(ck0) from=3n to=4n
meas tran ck0_high max v(ck0) from=3n to=4n
meas tran ck0_rise_time trig v(ck0) val=0.2*vsupply rise=1 from=ck0_fall targ v(ck0) val=0.8*vsupply rise=1 from=ck0_fall
meas tran ck0_fall_time trig v(ck0) val=0.8*vsupply fall=1 from=ck0_rise targ v(ck0) val=0.2*vsupply fall=1 from=ck0_rise
meas tran ibuf avg i(vbuf) from=ck0_rise to=ck0_rise+640p
let buf_current = -ibuf
print delay_500p delay_1n delay_2n delay delay_drift
print period ck0_duty ck180_duty ck180_after_ck0 edge_skew phase_error buf_current
let spacing_ps = ck180_after_ck0 * 1e12
let phase_error_ps = worst * 1e12
let delay_ps = delay * 1e12
let current_ma = buf_current * 1e3
echo "ck180_after_ck0_ps = $&spacing_ps"
echo "phase_error_ps = $&phase_error_ps"
echo "delay_ps = $&delay_ps"
echo "ck0_duty = $&ck0_duty"
echo "ck180_duty = $&ck180_duty"
echo "buf_current_ma = $&current_ma"
.endc
.end
