strongarm slicer design deck
xslicer inp inn refp refn ck qp qn vdd 0 strongarm

* supply
vdd vdd 0 {vdd}

* clock, 15 ps edges through 100 ohm, 50% rise at 80p + k*160p
vclock cksrc 0 pulse(0 {vdd} 72.5p 15p 15p 65p 160p)
rclock cksrc ck 100

* data, 200 ohm per side around a common mode that is altered below
vcm cm 0 dc 0.5
vdatap srcp cm pwl(0 -50m 170p -50m 180p 7.5m 330p 7.5m 340p -7.5m 490p -7.5m 500p 50m 650p 50m
+ 660p -50m 810p -50m 820p 1m 970p 1m 980p -1m 1130p -1m 1140p 0.5m 1290p 0.5m 1300p -0.5m 1450p -0.5m
+ 1460p 0.25m 1610p 0.25m 1620p -0.25m 1770p -0.25m 1780p 0.1m 1930p 0.1m 1940p -0.1m 2090p -0.1m
+ 2100p 0.05m 2250p 0.05m 2260p -0.05m 2410p -0.05m 2420p 5m 2570p 5m 2580p 15m 2730p 15m 2740p -5m
+ 2890p -5m 2900p -15m)
vdatan srcn cm pwl(0 50m 170p 50m 180p -7.5m 330p -7.5m 340p 7.5m 490p 7.5m 500p -50m 650p -50m
+ 660p 50m 810p 50m 820p -1m 970p -1m 980p 1m 1130p 1m 1140p -0.5m 1290p -0.5m 1300p 0.5m 1450p 0.5m
+ 1460p -0.25m 1610p -0.25m 1620p 0.25m 1770p 0.25m 1780p -0.1m 1930p -0.1m 1940p 0.1m 2090p 0.1m
+ 2100p -0.05m 2250p -0.05m 2260p 0.05m 2410p 0.05m 2420p -5m 2570p -5m 2580p -15m 2730p -15m 2740p 5m
+ 2890p 5m 2900p 15m)
rdatap srcp inp 200
rdatan srcn inn 200

* reference, +20 mV for cycles 15 and 16, -20 mV for 17 and 18
vrcm rcm 0 dc 0.5
vrefp rsrcp rcm pwl(0 0 2410p 0 2420p 10m 2730p 10m 2740p -10m)
vrefn rsrcn rcm pwl(0 0 2410p 0 2420p -10m 2730p -10m 2740p 10m)
rrefp rsrcp refp 200
rrefn rsrcn refn 200

* loads of a data slicer in the lane: route between the halves, tap 1 of the
* other summer, tap 2 of its own, both at full scale, and a demux flop on qp
croutep qp 0 'max(0.15f, 0.2f*60)*cscale*wirescale'
crouten qn 0 'max(0.15f, 0.2f*60)*cscale*wirescale'
* on their own supply, so that i(vdd) stays the slicer's
vload vload 0 {vdd}
ibias vload nb {20u/rscale}
nbias nb nb 0 0 nmos_lvt l=20n nfin=4
vsumcm sumcm 0 0.5
xother sumcm sumcm otherp othern qp qn 0 vload
+ vload vload vload vload vload vload vload vload vload vload vload vload nb vload 0 summer
xown sumcm sumcm ownp ownn vload 0 qp qn
+ vload vload vload vload vload vload vload vload vload vload vload vload nb vload 0 summer
xflop qp 0 ck 0 0 0 w7 w6 w5 w4 w3 w2 w1 w0 vload 0 demux

.control
* negative entries are bracketed because compose reads "15 -15" as one difference
compose level values (-100) 15 (-15) 100 (-100) 2 (-2) 1 (-1) 0.5 (-0.5) 0.2 (-0.2) 0.1 (-0.1) 10 30 (-10) (-30)
compose threshold values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 20 20 (-20) (-20)

foreach common 0.5 0.45 0.55 0.6
  alter vcm dc = $common
  tran 0.25p 3040p

  meas tran supply avg v(vdd) from=0 to=60p
  let half = supply / 2
  let latch_split = v(xslicer.outp) - v(xslicer.outn)
  let delay_15mv = 0
  let latch_15mv = 0
  let delay_worst = 0
  let smallest = 1000
  let failures = 0
  let wrong = 0
  let settled = 1
  let k = 1
  while k lt 19
    let edge = k + 1
    meas tran tclock when v(ck)=$&half rise=$&edge
    let window = tclock + 2p
    * a decision counts once qp and qn are 80% apart, 75 ps after the edge
    let sample = tclock + 75p
    meas tran qpk find v(qp) at=$&sample
    meas tran qnk find v(qn) at=$&sample
    let input = level[$&k]
    let reference = threshold[$&k]
    let want = 2 * ((input - reference) gt 0) - 1
    let good = (want * (qpk - qnk)) gt (0.8 * supply)
    if good
      if k lt 15
        if abs(input) lt smallest
          let smallest = abs(input)
        end
      end
    else
      let failures = failures + 1
      if (want * (qpk - qnk)) lt 0
        let wrong = wrong + 1
      end
      echo "cycle $&k unresolved at 75 ps, input $&input mV, reference $&reference mV"
    end

    if k eq 15
      let qp_ref20_in10 = qpk gt half
    end
    if k eq 16
      let qp_ref20_in30 = qpk gt half
    end

    * every cycle below 15 toggles the latch. The worst delay counts a cycle
    * only if it and the one before were resolved at 75 ps, because otherwise
    * the outputs may not cross at all
    if k lt 15
      meas tran tqp when v(qp)=$&half td=$&window
      meas tran tqn when v(qn)=$&half td=$&window
      let delay = (max(tqp, tqn) - tclock) * 1e12
      if abs(input) eq 15
        if delay gt delay_15mv
          let delay_15mv = delay
        end
        let split = want * half
        meas tran tlatch when latch_split=$&split td=$&window
        let latch = (tlatch - tclock) * 1e12
        if latch gt latch_15mv
          let latch_15mv = latch
        end
      end
      if good and settled and (delay gt delay_worst)
        let delay_worst = delay
      end
    end
    let settled = good
    let k = k + 1
  end

  let cm_mv = $common * 1000
  echo "common_mode_mv = $&cm_mv"
  echo "clock_to_latch_15mv_ps = $&latch_15mv"
  echo "clock_to_q_15mv_ps = $&delay_15mv"
  echo "clock_to_q_worst_ps = $&delay_worst"
  echo "smallest_resolved_mv = $&smallest"
  echo "unresolved_cycles = $&failures"
  echo "wrong_sign_cycles = $&wrong"
  echo "qp_ref20_in10 = $&qp_ref20_in10"
  echo "qp_ref20_in30 = $&qp_ref20_in30"

  * kickback and current at the nominal common mode only
  if $common eq 0.5
    let kick_diff = ((v(inp) - v(inn)) - (v(srcp) - v(srcn))) * 1000
    let kick_single = (v(inp) - v(srcp)) * 1000
    meas tran kick_diff_high max kick_diff from=160p to=2400p
    meas tran kick_diff_low min kick_diff from=160p to=2400p
    meas tran kick_single_high max kick_single from=160p to=2400p
    meas tran kick_single_low min kick_single from=160p to=2400p
    let kickback_diff_mv = max(kick_diff_high, -kick_diff_low)
    let kickback_single_mv = max(kick_single_high, -kick_single_low)
    echo "kickback_diff_mv = $&kickback_diff_mv"
    echo "kickback_single_mv = $&kickback_single_mv"
    meas tran supply_current avg i(vdd) from=160p to=2400p
    let supply_current_ua = -supply_current * 1e6
    echo "supply_current_ua = $&supply_current_ua"
  end
end
.endc
.end
