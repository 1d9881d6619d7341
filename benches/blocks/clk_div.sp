clk_div design deck: dividers behind clk_buf with replica loads

* supplies
vbuf vddbuf 0 {vdd}
vdiv vdddiv 0 {vdd}
vbench vddbench 0 {vdd}

* half-rate clock through 50 ohm per side
vckp ckp_source 0 pulse(0.2 0.5 0 20p 20p 60p 160p)
vckn ckn_source 0 pulse(0.5 0.2 0 20p 20p 60p 160p)
rckp ckp_source ckinp 50
rckn ckn_source ckinn 50
xbuf ckinp ckinn ck0 ck180 vddbuf 0 clk_buf

* ck0 and ck180 loads: strongarm clock inputs and the demux flop clocks
N1 0 ck0 0 0 nmos_lvt l=20n nfin=120
N2 vddbench ck0 vddbench vddbench pmos_lvt l=20n nfin=120
N3 0 ck180 0 0 nmos_lvt l=20n nfin=90
N4 vddbench ck180 vddbench vddbench pmos_lvt l=20n nfin=90

* ck4 drives 16 word flop clocks and two ck4b inverters, ckdiv a logic clock tree input
N5 0 ck4 0 0 nmos_lvt l=20n nfin=60
N6 vddbench ck4 vddbench vddbench pmos_lvt l=20n nfin=60
N7 0 ckdiv 0 0 nmos_lvt l=20n nfin=20
N8 vddbench ckdiv vddbench vddbench pmos_lvt l=20n nfin=20

* reset from the logic, released after five ck0 edges. The flops leave the
* operating point in any state and reach the reset state only on the second
* ck0 rising edge, so it is read just before the release.
vreset reset_source 0 pwl(0 0 800p 0 820p {vdd})
rreset reset_source rstb 200
xdiv ck0 ck180 rstb ck2 ck4 ckdiv vdddiv 0 clk_div

.control
op
tran 0.5p 8n
meas tran vsupply find v(vddbench) at=100p
let half = vsupply/2
meas tran ck2_in_reset find v(ck2) at=750p
meas tran ck4_in_reset find v(ck4) at=750p
meas tran ckdiv_in_reset find v(ckdiv) at=750p
meas tran reset_release when v(rstb)=half rise=1
meas tran ck4_first when v(ck4)=half fall=1 from=reset_release
meas tran ck4_rise when v(ck4)=half rise=2 from=reset_release
meas tran ck4_next when v(ck4)=half rise=3 from=reset_release
meas tran ck4_fall when v(ck4)=half fall=3 from=reset_release
meas tran ckdiv_fall when v(ckdiv)=half fall=1 from=ck4_rise-100p
meas tran ck2_rise when v(ck2)=half rise=1 from=ck4_rise
meas tran ck2_next when v(ck2)=half rise=2 from=ck4_rise
meas tran ck2_fall when v(ck2)=half fall=1 from=ck2_rise
meas tran ck0_before when v(ck0)=half rise=1 from=ck4_rise-160p

* the receivers' bias settles with 50 kohm and 50 fF over several ns, and the
* duty with it, so ck0 is measured after 7 ns
meas tran ck0_settled when v(ck0)=half rise=1 from=7n
meas tran ck0_high when v(ck0)=half fall=1 from=ck0_settled
meas tran ck0_next when v(ck0)=half rise=1 from=ck0_high
let ck0_period = ck0_next - ck0_settled
let ck0_duty = (ck0_high - ck0_settled)/ck0_period
let ck4_period = ck4_next - ck4_rise
let ck2_period = ck2_next - ck2_rise
let ck4_duty = (ck4_fall - ck4_rise)/ck4_period
let ck2_duty = (ck2_fall - ck2_rise)/ck2_period
let ck4_after_ck0 = ck4_rise - ck0_before
let ckdiv_skew = ckdiv_fall - ck4_rise
let first_ck4_fall_after_release = ck4_first - reset_release
meas tran idiv avg i(vdiv) from=ck4_rise to=ck4_rise+1.28n
let div_current = -idiv
print ck2_in_reset ck4_in_reset ckdiv_in_reset
print ck0_period ck0_duty ck4_period ck2_period ck4_duty ck2_duty
print ck4_after_ck0 ckdiv_skew first_ck4_fall_after_release div_current
rusage cputime
.endc
.end
