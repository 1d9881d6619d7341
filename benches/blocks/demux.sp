demux design deck: one demux behind clk_buf and clk_div

* supplies, one per block
vbuf vddbuf 0 {vdd}
vdiv vdddiv 0 {vdd}
vdata vdddata 0 {vdd}
vbench vddbench 0 {vdd}

* half-rate clock through 50 ohm per side
vckp ckp_source 0 pulse(0.2 0.5 0 20p 20p 60p 160p)
vckn ckn_source 0 pulse(0.5 0.2 0 20p 20p 60p 160p)
rckp ckp_source ckinp 50
rckn ckn_source ckinn 50
xbuf ckinp ckinn ck0 ck180 vddbuf 0 clk_buf

* strongarm clock inputs and the error demux clock pins
N1 0 ck0 0 0 nmos_lvt l=20n nfin=120
N2 vddbench ck0 vddbench vddbench pmos_lvt l=20n nfin=120
N3 0 ck180 0 0 nmos_lvt l=20n nfin=90
N4 vddbench ck180 vddbench vddbench pmos_lvt l=20n nfin=90

* reset from the logic, released between ck0 edges
vreset reset_source 0 pwl(0 {vdd} 600p {vdd} 620p 0)
rreset reset_source reset_in 100
xreset 0 vddbench reset_in rstb INVx2_ASAP7_75t_L
xdiv ck0 ck180 rstb ck2 ck4 ckdiv vdddiv 0 clk_div

* error demux word clocks and the logic clock input
N5 0 ck4 0 0 nmos_lvt l=20n nfin=43
N6 vddbench ck4 vddbench vddbench pmos_lvt l=20n nfin=43
N7 0 ckdiv 0 0 nmos_lvt l=20n nfin=20
N8 vddbench ckdiv vddbench vddbench pmos_lvt l=20n nfin=20

* slicer outputs: PRBS7 halves through inverters, about 68 ps after ck0 (de) and 60 ps after ck180 (do) at tt
veven even_source 0 pwl(0.0p {vdd} 240.5p {vdd} 255.5p {vdd} 400.5p {vdd} 415.5p {vdd} 560.5p {vdd} 575.5p 0 720.5p 0 735.5p
+ {vdd} 880.5p {vdd} 895.5p {vdd} 1040.5p {vdd} 1055.5p 0 1200.5p 0 1215.5p {vdd} 1360.5p {vdd}
+ 1375.5p {vdd} 1520.5p {vdd} 1535.5p 0 1680.5p 0 1695.5p 0 1840.5p 0 1855.5p {vdd} 2000.5p {vdd}
+ 2015.5p 0 2160.5p 0 2175.5p 0 2320.5p 0 2335.5p {vdd} 2480.5p {vdd} 2495.5p 0 2640.5p 0 2655.5p
+ {vdd} 2800.5p {vdd} 2815.5p 0 2960.5p 0 2975.5p 0 3120.5p 0 3135.5p {vdd} 3280.5p {vdd} 3295.5p 0
+ 3440.5p 0 3455.5p 0 3600.5p 0 3615.5p 0 3760.5p 0 3775.5p 0 3920.5p 0 3935.5p {vdd} 4080.5p {vdd}
+ 4095.5p 0 4240.5p 0 4255.5p 0 4400.5p 0 4415.5p {vdd} 4560.5p {vdd} 4575.5p {vdd} 4720.5p {vdd}
+ 4735.5p {vdd} 4880.5p {vdd} 4895.5p 0 5040.5p 0 5055.5p 0 5200.5p 0 5215.5p {vdd} 5360.5p {vdd}
+ 5375.5p 0 5520.5p 0 5535.5p {vdd} 5680.5p {vdd} 5695.5p {vdd} 5840.5p {vdd} 5855.5p 0 6000.5p 0
+ 6015.5p {vdd} 6160.5p {vdd} 6175.5p 0 6320.5p 0 6335.5p 0 6480.5p 0 6495.5p 0 6640.5p 0 6655.5p
+ {vdd} 6800.5p {vdd} 6815.5p 0 6960.5p 0 6975.5p 0)
reven even_source even_in 100
rodd odd_source odd_in 100
vodd odd_source 0 pwl(0.0p {vdd} 320.5p {vdd} 335.5p {vdd} 480.5p {vdd} 495.5p {vdd} 640.5p {vdd} 655.5p {vdd} 800.5p
+ {vdd} 815.5p {vdd} 960.5p {vdd} 975.5p {vdd} 1120.5p {vdd} 1135.5p 0 1280.5p 0 1295.5p {vdd} 1440.5p
+ {vdd} 1455.5p {vdd} 1600.5p {vdd} 1615.5p {vdd} 1760.5p {vdd} 1775.5p {vdd} 1920.5p {vdd} 1935.5p
+ {vdd} 2080.5p {vdd} 2095.5p 0 2240.5p 0 2255.5p 0 2400.5p 0 2415.5p {vdd} 2560.5p {vdd} 2575.5p
+ {vdd} 2720.5p {vdd} 2735.5p {vdd} 2880.5p {vdd} 2895.5p {vdd} 3040.5p {vdd} 3055.5p 0 3200.5p 0
+ 3215.5p {vdd} 3360.5p {vdd} 3375.5p 0 3520.5p 0 3535.5p {vdd} 3680.5p {vdd} 3695.5p {vdd} 3840.5p
+ {vdd} 3855.5p {vdd} 4000.5p {vdd} 4015.5p 0 4160.5p 0 4175.5p 0 4320.5p 0 4335.5p 0 4480.5p 0
+ 4495.5p 0 4640.5p 0 4655.5p {vdd} 4800.5p {vdd} 4815.5p {vdd} 4960.5p {vdd} 4975.5p 0 5120.5p 0
+ 5135.5p {vdd} 5280.5p {vdd} 5295.5p {vdd} 5440.5p {vdd} 5455.5p {vdd} 5600.5p {vdd} 5615.5p 0
+ 5760.5p 0 5775.5p {vdd} 5920.5p {vdd} 5935.5p 0 6080.5p 0 6095.5p 0 6240.5p 0 6255.5p {vdd} 6400.5p
+ {vdd} 6415.5p {vdd} 6560.5p {vdd} 6575.5p 0 6720.5p 0 6735.5p 0 6880.5p 0 6895.5p 0 7040.5p 0
+ 7055.5p {vdd})
xeven 0 vddbench even_in de INVx1_ASAP7_75t_L
xodd 0 vddbench odd_in do INVx1_ASAP7_75t_L

xdata de do ck0 ck180 ck2 ck4 q7 q6 q5 q4 q3 q2 q1 q0 vdddata 0 demux

* the operating point of clk_buf with kit cells does not converge, so the
* run starts from these levels with uic
.ic v(ckinp)=0.2 v(ckinn)=0.5 v(xbuf.ap)=0.34 v(xbuf.an)=0.34 v(xbuf.bp)=0.34 v(xbuf.bn)=0.34

.control
tran 0.5p 6.7n uic
meas tran vsupply find v(vddbench) at=100p
let half = vsupply/2
meas tran ck0_reference when v(ck0)=half rise=1 from=1n
meas tran ck180_reference when v(ck180)=half rise=1 from=1n
meas tran ck4_reference when v(ck4)=half rise=1 from=1n

* word check: word n is captured on ck4 rise n and read at the next ckdiv rise
compose serial values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0
let word_errors = 0
let n = 2
while n <= 9
  meas tran capture when v(ck4)=half rise=$&n
  meas tran sample when v(ckdiv)=half rise=1 from=capture
  let edge = floor((capture - ck0_reference)/160p) + floor(ck0_reference/160p)
  let first = 2*edge - 9
  let bit = 0
  while bit <= 7
    let index = first + bit
    let expected = serial[$&index]
    meas tran level find v(q$&bit) at=sample
    if abs(level/vsupply - expected) > 0.5
      let word_errors = word_errors + 1
    end
    let bit = bit + 1
  end
  let n = n + 1
end
print word_errors

* launch delays at the first retiming stage, over the last transitions
let de_delay_min = 1
let de_delay_max = 0
let do_delay_min = 1
let do_delay_max = 0
let handoff_max = 0
let word_delay_min = 1
let word_delay_max = 0
let c = 8
while c <= 18
  meas tran tde when v(de)=half cross=$&c
  let d = tde - ck0_reference - 160p*floor((tde - ck0_reference)/160p)
  let de_delay_min = min(de_delay_min, d)
  let de_delay_max = max(de_delay_max, d)
  meas tran tdo when v(do)=half cross=$&c
  let d = tdo - ck180_reference - 160p*floor((tdo - ck180_reference)/160p)
  let do_delay_min = min(do_delay_min, d)
  let do_delay_max = max(do_delay_max, d)
  meas tran todd when v(xdata.oddr)=half cross=$&c
  let d = todd - ck0_reference - 160p*floor((todd - ck0_reference)/160p)
  let handoff_max = max(handoff_max, d)
  meas tran teven when v(xdata.even0)=half cross=$&c
  let d = teven - ck4_reference - 160p*floor((teven - ck4_reference)/160p)
  let word_delay_min = min(word_delay_min, d)
  let word_delay_max = max(word_delay_max, d)
  meas tran todd0 when v(xdata.odd0)=half cross=$&c
  let d = todd0 - ck4_reference - 160p*floor((todd0 - ck4_reference)/160p)
  let word_delay_min = min(word_delay_min, d)
  let word_delay_max = max(word_delay_max, d)
  let c = c + 1
end
let de_setup_window = 160p - de_delay_max
let de_hold_window = de_delay_min
let do_setup_window = 160p - do_delay_max
let do_hold_window = do_delay_min
let handoff_setup_window = 160p - handoff_max
let word_setup_window = 160p - word_delay_max
let word_hold_window = word_delay_min
print de_delay_min de_delay_max de_setup_window de_hold_window
print do_delay_min do_delay_max do_setup_window do_hold_window
print handoff_setup_window word_setup_window word_hold_window

* word register timing: ck4 after ck0, q after ck4
meas tran ck0_edge when v(ck0)=half rise=1 from=ck4_reference-160p
let ck4_after_ck0 = ck4_reference - ck0_edge
let q_after_ck4 = 1
let n = 2
while n <= 9
  meas tran capture when v(ck4)=half rise=$&n
  meas tran q_update when v(q1)=half cross=1 from=capture
  let d = q_update - capture
  if d > 0
    if d < 200p
      let q_after_ck4 = min(q_after_ck4, d)
    end
  end
  let n = n + 1
end

* supply currents over the word window
meas tran iclock avg i(vbuf) from=2n to=6.4n
meas tran idivider avg i(vdiv) from=2n to=6.4n
meas tran idemux avg i(vdata) from=2n to=6.4n
let buf_current = -iclock
let div_current = -idivider
let demux_current = -idemux
print ck4_after_ck0 q_after_ck4 buf_current div_current demux_current
.endc
.end
