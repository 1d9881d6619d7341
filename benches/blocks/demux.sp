demux design deck: data and error demuxes behind clk_buf and clk_div

* wire loads at their drawn estimate; signoff's --at sets other scales
.param wirescale=1

* supplies, one per block
vbuf vddbuf 0 {vdd}
vdiv vdddiv 0 {vdd}
vdata vdddata 0 {vdd}
verror vdderror 0 {vdd}
vbench vddbench 0 {vdd}

* half-rate clock through 50 ohm per side
vckp ckp_source 0 pulse(0.2 0.5 0 20p 20p 60p 160p)
vckn ckn_source 0 pulse(0.5 0.2 0 20p 20p 60p 160p)
rckp ckp_source ckinp 50
rckn ckn_source ckinn 50
xbuf ckinp ckinn ck0 ck180 vddbuf 0 clk_buf

* strongarm clock inputs
N1 0 ck0 0 0 nmos_lvt l=20n nfin=120
N2 vddbench ck0 vddbench vddbench pmos_lvt l=20n nfin=120
N3 0 ck180 0 0 nmos_lvt l=20n nfin=90
N4 vddbench ck180 vddbench vddbench pmos_lvt l=20n nfin=90

* reset from the logic, released at 0.4 ns
vreset reset_source 0 pwl(0 0 400p 0 420p {vdd})
rreset reset_source rstb 200
xdiv ck0 ck180 rstb ck2 ck4 ckdiv vdddiv 0 clk_div

* logic clock tree input
N7 0 ckdiv 0 0 nmos_lvt l=20n nfin=20
N8 vddbench ckdiv vddbench vddbench pmos_lvt l=20n nfin=20

* slicer outputs, 15 ps edges through 200 ohm
* ck0 rises 68 ps and ck180 148 ps into each period at tt, so the sources,
* written to switch at 80 ps and 160 ps, are delayed by 25 ps to put the pin
* crossings about 45 ps after them
* data demux: prbs7 split into even and odd bits
vdata_even data_even_source 0 pwl(0p 0 80p 0 95p 0 240p 0 255p 0 400p 0 415p {vdd} 560p {vdd}
+ 575p 0 720p 0 735p 0 880p 0 895p {vdd} 1040p {vdd} 1055p 0 1200p 0
+ 1215p 0 1360p 0 1375p {vdd} 1520p {vdd} 1535p {vdd} 1680p {vdd} 1695p 0 1840p 0
+ 1855p {vdd} 2000p {vdd} 2015p {vdd} 2160p {vdd} 2175p 0 2320p 0 2335p {vdd} 2480p {vdd}
+ 2495p 0 2640p 0 2655p {vdd} 2800p {vdd} 2815p {vdd} 2960p {vdd} 2975p 0 3120p 0
+ 3135p {vdd} 3280p {vdd} 3295p {vdd} 3440p {vdd} 3455p {vdd} 3600p {vdd} 3615p {vdd} 3760p {vdd}
+ 3775p 0 3920p 0 3935p {vdd} 4080p {vdd} 4095p {vdd} 4240p {vdd} 4255p 0 4400p 0
+ 4415p 0 4560p 0 4575p 0 4720p 0 4735p {vdd} 4880p {vdd} 4895p {vdd} 5040p {vdd}
+ 5055p 0 5200p 0 5215p {vdd} 5360p {vdd} 5375p 0 5520p 0 5535p 0 5680p 0
+ 5695p {vdd} 5840p {vdd} 5855p 0 6000p 0 6015p {vdd} 6160p {vdd} 6175p {vdd} 6320p {vdd}
+ 6335p {vdd} 6480p {vdd} 6495p 0 6640p 0 6655p {vdd} 6800p {vdd} 6815p {vdd} 6960p {vdd}
+ 6975p {vdd} 7120p {vdd} 7135p 0 7280p 0 7295p 0 7440p 0 7455p {vdd}) td=25p
vdata_odd data_odd_source 0 pwl(0p 0 160p 0 175p 0 320p 0 335p 0 480p 0 495p 0 640p 0
+ 655p 0 800p 0 815p 0 960p 0 975p {vdd} 1120p {vdd} 1135p 0 1280p 0
+ 1295p 0 1440p 0 1455p 0 1600p 0 1615p 0 1760p 0 1775p 0 1920p 0
+ 1935p {vdd} 2080p {vdd} 2095p {vdd} 2240p {vdd} 2255p 0 2400p 0 2415p 0 2560p 0
+ 2575p 0 2720p 0 2735p 0 2880p 0 2895p {vdd} 3040p {vdd} 3055p 0 3200p 0
+ 3215p {vdd} 3360p {vdd} 3375p 0 3520p 0 3535p 0 3680p 0 3695p 0 3840p 0
+ 3855p {vdd} 4000p {vdd} 4015p {vdd} 4160p {vdd} 4175p {vdd} 4320p {vdd} 4335p {vdd} 4480p {vdd}
+ 4495p 0 4640p 0 4655p 0 4800p 0 4815p {vdd} 4960p {vdd} 4975p 0 5120p 0
+ 5135p 0 5280p 0 5295p 0 5440p 0 5455p {vdd} 5600p {vdd} 5615p 0 5760p 0
+ 5775p {vdd} 5920p {vdd} 5935p {vdd} 6080p {vdd} 6095p 0 6240p 0 6255p 0 6400p 0
+ 6415p {vdd} 6560p {vdd} 6575p {vdd} 6720p {vdd} 6735p {vdd} 6880p {vdd} 6895p 0 7040p 0
+ 7055p {vdd} 7200p {vdd} 7215p 0 7360p 0 7375p {vdd} 7520p {vdd} 7535p 0) td=25p

* error demux: inverted prbs7, 13 bits later
verror_even error_even_source 0 pwl(0p 0 80p 0 95p {vdd} 240p {vdd} 255p {vdd} 400p {vdd} 415p {vdd} 560p {vdd}
+ 575p {vdd} 720p {vdd} 735p {vdd} 880p {vdd} 895p 0 1040p 0 1055p 0 1200p 0
+ 1215p {vdd} 1360p {vdd} 1375p {vdd} 1520p {vdd} 1535p {vdd} 1680p {vdd} 1695p {vdd} 1840p {vdd}
+ 1855p 0 2000p 0 2015p {vdd} 2160p {vdd} 2175p 0 2320p 0 2335p {vdd} 2480p {vdd}
+ 2495p {vdd} 2640p {vdd} 2655p {vdd} 2800p {vdd} 2815p 0 2960p 0 2975p 0 3120p 0
+ 3135p 0 3280p 0 3295p 0 3440p 0 3455p {vdd} 3600p {vdd} 3615p {vdd} 3760p {vdd}
+ 3775p 0 3920p 0 3935p {vdd} 4080p {vdd} 4095p {vdd} 4240p {vdd} 4255p {vdd} 4400p {vdd}
+ 4415p 0 4560p 0 4575p {vdd} 4720p {vdd} 4735p 0 4880p 0 4895p 0 5040p 0
+ 5055p {vdd} 5200p {vdd} 5215p {vdd} 5360p {vdd} 5375p 0 5520p 0 5535p 0 5680p 0
+ 5695p 0 5840p 0 5855p {vdd} 6000p {vdd} 6015p 0 6160p 0 6175p {vdd} 6320p {vdd}
+ 6335p 0 6480p 0 6495p {vdd} 6640p {vdd} 6655p {vdd} 6800p {vdd} 6815p {vdd} 6960p {vdd}
+ 6975p {vdd} 7120p {vdd} 7135p {vdd} 7280p {vdd} 7295p {vdd} 7440p {vdd} 7455p {vdd}) td=25p
verror_odd error_odd_source 0 pwl(0p {vdd} 160p {vdd} 175p {vdd} 320p {vdd} 335p 0 480p 0 495p 0 640p 0
+ 655p {vdd} 800p {vdd} 815p 0 960p 0 975p 0 1120p 0 1135p {vdd} 1280p {vdd}
+ 1295p 0 1440p 0 1455p {vdd} 1600p {vdd} 1615p 0 1760p 0 1775p 0 1920p 0
+ 1935p {vdd} 2080p {vdd} 2095p 0 2240p 0 2255p 0 2400p 0 2415p 0 2560p 0
+ 2575p 0 2720p 0 2735p {vdd} 2880p {vdd} 2895p 0 3040p 0 3055p 0 3200p 0
+ 3215p {vdd} 3360p {vdd} 3375p {vdd} 3520p {vdd} 3535p {vdd} 3680p {vdd} 3695p 0 3840p 0
+ 3855p 0 4000p 0 4015p {vdd} 4160p {vdd} 4175p 0 4320p 0 4335p {vdd} 4480p {vdd}
+ 4495p {vdd} 4640p {vdd} 4655p 0 4800p 0 4815p {vdd} 4960p {vdd} 4975p 0 5120p 0
+ 5135p 0 5280p 0 5295p 0 5440p 0 5455p {vdd} 5600p {vdd} 5615p 0 5760p 0
+ 5775p 0 5920p 0 5935p 0 6080p 0 6095p {vdd} 6240p {vdd} 6255p {vdd} 6400p {vdd}
+ 6415p 0 6560p 0 6575p {vdd} 6720p {vdd} 6735p {vdd} 6880p {vdd} 6895p {vdd} 7040p {vdd}
+ 7055p 0 7200p 0 7215p {vdd} 7360p {vdd} 7375p {vdd} 7520p {vdd} 7535p 0) td=25p
rdata_even data_even_source data_de 200
rdata_odd data_odd_source data_do 200
rerror_even error_even_source error_de 200
rerror_odd error_odd_source error_do 200

xdata data_de data_do ck0 ck180 ck2 ck4 data_q7 data_q6 data_q5 data_q4 data_q3 data_q2 data_q1 data_q0 vdddata 0 demux
xerror error_de error_do ck0 ck180 ck2 ck4 error_q7 error_q6 error_q5 error_q4 error_q3 error_q2 error_q1 error_q0 vdderror 0 demux

* logic inputs on every word bit
.subckt logic_input a vdd
N1 0 a 0 0 nmos_lvt l=20n nfin=2
N2 vdd a vdd vdd pmos_lvt l=20n nfin=2
.ends
xload_data_7 data_q7 vddbench logic_input
xload_data_6 data_q6 vddbench logic_input
xload_data_5 data_q5 vddbench logic_input
xload_data_4 data_q4 vddbench logic_input
xload_data_3 data_q3 vddbench logic_input
xload_data_2 data_q2 vddbench logic_input
xload_data_1 data_q1 vddbench logic_input
xload_data_0 data_q0 vddbench logic_input
xload_error_7 error_q7 vddbench logic_input
xload_error_6 error_q6 vddbench logic_input
xload_error_5 error_q5 vddbench logic_input
xload_error_4 error_q4 vddbench logic_input
xload_error_3 error_q3 vddbench logic_input
xload_error_2 error_q2 vddbench logic_input
xload_error_1 error_q1 vddbench logic_input
xload_error_0 error_q0 vddbench logic_input

.control
op
* steps of 1 ps move every delay at tt by under 0.01 ps against 0.5 ps steps, at 60%
* of the CPU time (doc/notes/bench-time-step.rst)
tran 1p 6.8n
meas tran vsupply find v(vddbench) at=100p
let half = vsupply/2
meas tran ck0_reference when v(ck0)=half rise=1 from=1n
meas tran ck180_reference when v(ck180)=half rise=1 from=1n
meas tran ck4_reference when v(ck4)=half rise=1 from=1n

* word check: word n is captured on ck4 rise n and read at the next ckdiv rise
compose data_pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
compose error_pattern values 0 1 1 1 1 0 1 0 1 1 1 0 0 0 0 1 1 0 1 1 1 0 1 0 0 1 1 0 0 0 1 0 1 0 1 1 0 0 0 0 0 1 0 1 1 1 1 0 0 0 1 1 1 0 1 1 0 1 1 0 0 1 0 0 1 0 1 0 0 1 0 0 0 0 1 0 0 1 1 1 0 0 1 1 1 1 1 1 1 0 1 1 1 1 1 0
let data_errors = 0
let n = 2
while n <= 9
  meas tran capture when v(ck4)=half rise=$&n
  meas tran sample when v(ckdiv)=half rise=1 from=capture
  let edge = floor((capture - ck0_reference)/160p) + floor(ck0_reference/160p)
  let first = 2*edge - 7
  let bit = 0
  while bit <= 7
    let index = first + bit
    let expected = data_pattern[$&index]
    meas tran level find v(data_q$&bit) at=sample
    if abs(level/vsupply - expected) > 0.5
      let data_errors = data_errors + 1
    end
    let bit = bit + 1
  end
  let n = n + 1
end

let error_errors = 0
let n = 2
while n <= 9
  meas tran capture when v(ck4)=half rise=$&n
  meas tran sample when v(ckdiv)=half rise=1 from=capture
  let edge = floor((capture - ck0_reference)/160p) + floor(ck0_reference/160p)
  let first = 2*edge - 7
  let bit = 0
  while bit <= 7
    let index = first + bit
    let expected = error_pattern[$&index]
    meas tran level find v(error_q$&bit) at=sample
    if abs(level/vsupply - expected) > 0.5
      let error_errors = error_errors + 1
    end
    let bit = bit + 1
  end
  let n = n + 1
end
print data_errors error_errors

* pin arrival of de and do after their clocks
meas tran de_cross when v(data_de)=half cross=10
meas tran do_cross when v(data_do)=half cross=10
let de_after_ck0 = de_cross - ck0_reference - 160p*floor((de_cross - ck0_reference)/160p)
let do_after_ck180 = do_cross - ck180_reference - 160p*floor((do_cross - ck180_reference)/160p)

* word timing: shift register change and q update against ck4
meas tran ck0_edge when v(ck0)=half rise=1 from=ck4_reference-160p
let ck4_after_ck0 = ck4_reference - ck0_edge
let shift_after_ck0 = 1
let q_after_ck4 = 1
let c = 4
while c <= 14
  meas tran teven when v(xdata.even0)=half cross=$&c
  let d = teven - ck0_reference - 160p*floor((teven - ck0_reference)/160p)
  let shift_after_ck0 = min(shift_after_ck0, d)
  meas tran todd when v(xdata.odd0)=half cross=$&c
  let d = todd - ck0_reference - 160p*floor((todd - ck0_reference)/160p)
  let shift_after_ck0 = min(shift_after_ck0, d)
  let c = c + 1
end
let n = 2
while n <= 9
  meas tran capture when v(ck4)=half rise=$&n
  meas tran q_update when v(data_q1)=half cross=1 from=capture
  let d = q_update - capture
  if d > 0
    if d < 200p
      let q_after_ck4 = min(q_after_ck4, d)
    end
  end
  let n = n + 1
end
let word_hold_window = ck4_after_ck0 - shift_after_ck0
let word_setup_window = 160p - word_hold_window

* q0 is decided by the odd slicer on the ck180 edge 720 ps before the ck0
* edge that precedes the ck4 rise, q7 by the even slicer 160 ps before it
let latency_q0 = 720p + ck4_after_ck0 + q_after_ck4
let latency_q7 = 160p + ck4_after_ck0 + q_after_ck4
print de_after_ck0 do_after_ck180 ck4_after_ck0 shift_after_ck0 q_after_ck4
print word_setup_window word_hold_window latency_q0 latency_q7

* launch of the word outputs after the falling edge of ckdiv, over every bit
* that changes in words 2 to 9. A bit is timed only where its level differs on
* both sides of the window, so no crossing measure can fail.
let dout_launch_min = 1
let dout_launch_max = -1
let dout_launch_edges = 0
let n = 2
while n <= 9
  meas tran capture when v(ck4)=half rise=$&n
  meas tran ckdiv_fall when v(ckdiv)=half fall=1 from=capture-100p
  let bit = 0
  while bit <= 7
    meas tran level_before find v(data_q$&bit) at=ckdiv_fall-200p
    meas tran level_after find v(data_q$&bit) at=ckdiv_fall+300p
    if abs(level_after - level_before) > half
      meas tran change when v(data_q$&bit)=half cross=1 from=ckdiv_fall-200p
      let d = change - ckdiv_fall
      let dout_launch_min = min(dout_launch_min, d)
      let dout_launch_max = max(dout_launch_max, d)
      let dout_launch_edges = dout_launch_edges + 1
    end
    let bit = bit + 1
  end
  let n = n + 1
end

let eout_launch_min = 1
let eout_launch_max = -1
let eout_launch_edges = 0
let n = 2
while n <= 9
  meas tran capture when v(ck4)=half rise=$&n
  meas tran ckdiv_fall when v(ckdiv)=half fall=1 from=capture-100p
  let bit = 0
  while bit <= 7
    meas tran level_before find v(error_q$&bit) at=ckdiv_fall-200p
    meas tran level_after find v(error_q$&bit) at=ckdiv_fall+300p
    if abs(level_after - level_before) > half
      meas tran change when v(error_q$&bit)=half cross=1 from=ckdiv_fall-200p
      let d = change - ckdiv_fall
      let eout_launch_min = min(eout_launch_min, d)
      let eout_launch_max = max(eout_launch_max, d)
      let eout_launch_edges = eout_launch_edges + 1
    end
    let bit = bit + 1
  end
  let n = n + 1
end
let dout_launch_min_ps = dout_launch_min*1e12
let dout_launch_max_ps = dout_launch_max*1e12
let eout_launch_min_ps = eout_launch_min*1e12
let eout_launch_max_ps = eout_launch_max*1e12
print dout_launch_min_ps dout_launch_max_ps dout_launch_edges
print eout_launch_min_ps eout_launch_max_ps eout_launch_edges

* supply currents over the word window
meas tran iclock avg i(vbuf) from=2n to=6.4n
meas tran idivider avg i(vdiv) from=2n to=6.4n
meas tran idata avg i(vdata) from=2n to=6.4n
meas tran ierror avg i(verror) from=2n to=6.4n
let buf_current = -iclock
let div_current = -idivider
let data_current = -idata
let error_current = -ierror
print buf_current div_current data_current error_current
rusage cputime
.endc
.end
