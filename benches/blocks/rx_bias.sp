rx_bias design deck
.param up=0

* supply steps from zero to vdd in 1 us when up=1
vdd vdd 0 pwl(0 {(1-up)*vdd} 0.1u {(1-up)*vdd} 1.1u {vdd})
vref ref 0 dc 0.4 ac 1 pulse(0.4 0.41 2u 1n 1n 1u 10u)
rbg ref vbg 1k
vscale scale 0 {rscale}
x1 vbg nb_ctle nb_gain nb_doc nb_sum nb_ref vdd 0 rx_bias

.control
set num_threads=1

* operating point
op
let ctle_ua = 1e6*@n.x1.n9[ids]
let gain_ua = 1e6*@n.x1.n11[ids]
let doc_ua = 1e6*@n.x1.n13[ids]
let sum_ua = 1e6*@n.x1.n15[ids]
let ref_ua = 1e6*@n.x1.n17[ids]
let rref_ua = 1e6*v(x1.vr)/(20k*v(scale))
let supply_ua = -1e6*i(vdd)
let vr_mv = 1000*v(x1.vr)
let core_ua = 1e6*@n.x1.n21[ids]
let gain_core_ua = -1e6*@n.x1.n18[ids]
let gain_vbg_ua = -1e6*@n.x1.n10[ids]
let start_na = 1e9*@n.x1.n24[ids]
print ctle_ua gain_ua doc_ua sum_ua ref_ua rref_ua supply_ua vr_mv
print core_ua gain_core_ua gain_vbg_ua start_na

* loop gain from the closed loop, which is unity feedback
ac dec 50 1e3 100e9
let closed = v(x1.vr)/v(vbg)
let loop = closed/(1-closed)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=1e3
meas ac unity_mhz when loop_db=0
meas ac phase_at_unity find loop_phase when loop_db=0
let unity_mhz = unity_mhz/1e6
let phase_margin_deg = 180 + phase_at_unity
print loop_gain_db unity_mhz phase_margin_deg

* 10 mV step on vbg
tran 0.1n 4u
meas tran vr_start find v(x1.vr) at=1.99u
meas tran vr_peak max v(x1.vr) from=2u to=3u
meas tran vr_end find v(x1.vr) at=2.9u
let step_overshoot_pct = 100*(vr_peak-vr_end)/(vr_end-vr_start)
print step_overshoot_pct

* power-up ramp from zero
alterparam up=1
reset
save all @n.x1.n9[ids] @n.x1.n11[ids] @n.x1.n17[ids] @n.x1.n21[ids]
tran 0.1n 2u uic
meas tran ctle_up find @n.x1.n9[ids] at=1.9u
meas tran gain_up find @n.x1.n11[ids] at=1.9u
meas tran ref_up find @n.x1.n17[ids] at=1.9u
meas tran core_up find @n.x1.n21[ids] at=1.9u
let ramp_ctle_ua = 1e6*ctle_up
let ramp_gain_ua = 1e6*gain_up
let ramp_ref_ua = 1e6*ref_up
let ramp_core_ua = 1e6*core_up
print ramp_ctle_ua ramp_gain_ua ramp_ref_ua ramp_core_ua
echo "deck complete"
.endc
.end
