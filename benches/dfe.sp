first-tap loop of the dfe with the lane's own loads
.param wirescale=1
.include $ROOT/spice/dfe_half.sp

vdd vdd 0 {vdd}

* bias
vbg vbg_source 0 0.4
rbg vbg_source vbg 1k
xbias vbg nb_ctle nb_gain nb_doc nb_sum nb_ref vdd 0 rx_bias

* bench clock through 50 ohm per side: ckinn at two thirds of the swing of
* ckinp, 3 ps late in the first loop run and 3 ps early in the second. The kick
* sources hold both inputs at 0.35 V through the operating point and let go
* within 10 ps. Source stepping failed on the differential clk_buf whenever the
* inputs differed there, and with them equal the cell rests with ck0 and ck180 low
vckp cke_p kick_p pulse(0.5 0.2 20p 20p 20p 60p 160p)
vckn cke_n kick_n pulse(0.25 0.45 23p 20p 20p 60p 160p)
vkickp kick_p 0 pulse(-0.15 0 0 10p 10p 1 2)
vkickn kick_n 0 pulse(0.1 0 0 10p 10p 1 2)
rckp cke_p ckinp 50
rckn cke_n ckinn 50
xclock ckinp ckinn ck0 ck180 vdd 0 clk_buf
vreset reset_source 0 pwl(0 0 400p 0 420p {vdd})
rreset reset_source rstb 100
xdivider ck0 ck180 rstb ck2 ck4 ckdiv vdd 0 clk_div

* even half decides, odd half takes its decision on tap 1. Tap 1 is at full
* scale and tap 2 cleared, so the even overdrive does not follow its own decisions
xeven ep en ck0 odp odn edp edn eep een
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 nb_sum nb_ref vdd 0 dfe_half
xodd op on ck180 edp edn odp odn eop eon
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 nb_sum nb_ref vdd 0 dfe_half

* demuxes on the data and error slicers
xdata edp odp ck0 ck180 ck2 ck4 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd 0 demux
xerror eep eop ck0 ck180 ck2 ck4 eout7 eout6 eout5 eout4 eout3 eout2 eout1 eout0 vdd 0 demux

* routes of the lane
cck0 ck0 0 'max(0.15f, 0.2f*100)*cscale*wirescale'
cck180 ck180 0 'max(0.15f, 0.2f*100)*cscale*wirescale'
cck2 ck2 0 'max(0.15f, 0.2f*40)*cscale*wirescale'
cck4 ck4 0 'max(0.15f, 0.2f*40)*cscale*wirescale'
cnbsum nb_sum 0 'max(0.15f, 0.2f*150)*cscale*wirescale'
cnbref nb_ref 0 'max(0.15f, 0.2f*150)*cscale*wirescale'

* gain stage outputs, 200 ohm per side. The even input alternates two ck0
* periods high and two low, switching halfway between even samples
vcm cm 0 0.5
vlevel level 0 0.06
vpattern even level pulse(0 0 0 5p 5p 315p 640p)
eevenp evenp cm even 0 0.5
eevenn evenn cm even 0 -0.5
rep evenp ep 200
ren evenn en 200

* odd input held so high that the odd slicers always decide one
voddp oddp 0 0.575
voddn oddn 0 0.425
rop oddp op 200
ron oddn on 200

* gmin stepping lost the third transient's operating point at ss models and 0 C, and source
* stepping alone finds it, as in the lane decks
.options noopiter gminsteps=0

.control
set num_threads=1

* summer output at the even edges for two held inputs, for its gain and offset.
* clk_buf starts from its dc rest, so with doubled wire loads the fourth ck0
* edge comes near 1.3 ns. The transients run 0.6 ns longer to take it.
* Steps of 1 ps move every delay of the tap-1 loop at tt by under 0.03 ps against
* 0.5 ps steps, at 55% of the CPU time (doc/notes/bench-time-step.rst)
tran 1p 1.6n
let half = v(vdd)[0] / 2
let yeven = v(xeven.yp) - v(xeven.yn)
meas tran tlow when v(ck0)=$&half rise=4
meas tran ylow find yeven at=tlow
set ylow = "$&ylow"
alter vlevel dc = 0.10
tran 1p 1.6n
let half = v(vdd)[0] / 2
let yeven = v(xeven.yp) - v(xeven.yn)
meas tran thigh when v(ck0)=$&half rise=4
meas tran yhigh find yeven at=thigh
let gain = (yhigh - $ylow) / 0.04
let centre = 0.06 - $ylow / gain
let amplitude = 15m / gain
let shift = thigh + 80p - 640p * floor((thigh + 80p) / 640p)
echo "summer_gain = $&gain"

* plus and minus 15 mV at the even edges, two of each in turn. The two held inputs
* give a secant gain, and where the summer bends the overdrive misses 15 mV, so a run
* that comes out above 16 mV is run once more with the gain and offset taken from its own
* samples at the tap-1 steps. The early clock starts from the late clock's last setting,
* and its run stops 1 ns sooner, after five steps in place of six
set centre = "$&centre"
set amplitude = "$&amplitude"
set shift = "$&shift"
foreach early 0 1
  let ckn_delay = 23p - 6p * $early
  set ckn_delay = "$&ckn_delay"
  let stop = 3.6n - 1n * $early
  set stop = "$&stop"
  alter @vckn[pulse] = [ 0.25 0.45 $ckn_delay 20p 20p 60p 160p ]
  set rerun = 1
  while $rerun ge 0
    alter vlevel dc = $centre
    alter @vpattern[pulse] = [ -$amplitude $amplitude $shift 5p 5p 315p 640p ]
    tran 1p $stop

    let half = v(vdd)[0] / 2
    let yeven = v(xeven.yp) - v(xeven.yn)
    let yodd = v(xodd.yp) - v(xodd.yn)
    let ylatch = v(xeven.xdata.outp) - v(xeven.xdata.outn)
    let loop_worst = 0
    let loop_rise = 0
    let loop_fall = 0
    let latch_worst = 0
    let sr_worst = 0
    let tap_worst = 0
    let slack_worst = 1000
    let spacing_least = 1000
    let overdrive = 1
    let overdrive_max = 0
    let positive_sum = 0
    let positive_count = 0
    let negative_sum = 0
    let negative_count = 0
    let steps = 0
    let previous = 0
    let last_edge = 17 - 2 * $early
    let k = 4
    while k lt last_edge
      meas tran tclock when v(ck0)=$&half rise=$&k
      meas tran ysample find yeven at=tclock
      let decision = 2 * (ysample gt 0) - 1
      if abs(ysample) lt overdrive
        let overdrive = abs(ysample)
      end

      * a step of tap 1 follows each change of decision
      if (previous ne 0) and (decision ne previous)
        let early_level = tclock - 85p
        let late_level = tclock + 235p
        meas tran ybefore find yodd at=early_level
        meas tran yafter find yodd at=late_level
        let target = ybefore + 0.9 * (yafter - ybefore)
        let split = decision * half
        let overdrive_max = max(overdrive_max, abs(ysample))
        if decision gt 0
          let positive_sum = positive_sum + ysample
          let positive_count = positive_count + 1
        else
          let negative_sum = negative_sum + ysample
          let negative_count = negative_count + 1
        end

        * a measure that fails keeps its old value, so each starts 1 ns late
        * and the odd edge 1 ns early
        let tlatch = tclock + 1n
        let tqp = tclock + 1n
        let tqn = tclock + 1n
        let tsettle = tclock + 1n
        let todd = tclock - 1n
        meas tran tlatch when ylatch=$&split td=tclock
        meas tran tqp when v(edp)=$&half td=tclock
        meas tran tqn when v(edn)=$&half td=tclock
        meas tran tsettle when yodd=$&target td=tclock
        meas tran todd when v(ck180)=$&half rise=1 td=tclock
        let tq = max(tqp, tqn)
        let loop = (tsettle - tclock) * 1e12
        let latch = (tlatch - tclock) * 1e12
        let sr = (tq - tlatch) * 1e12
        let tap = (tsettle - tq) * 1e12
        let spacing = (todd - tclock) * 1e12
        let slack = (todd - tsettle) * 1e12
        let stepmv = (yafter - ybefore) * 1000
        echo "decision $&decision at $&tclock: step $&stepmv mV, latch $&latch ps, sr $&sr ps, tap $&tap ps, loop $&loop ps, ck180 $&spacing ps, slack $&slack ps"
        if loop gt loop_worst
          let loop_worst = loop
          let latch_worst = latch
          let sr_worst = sr
          let tap_worst = tap
        end
        if decision gt 0
          let loop_fall = max(loop_fall, loop)
        else
          let loop_rise = max(loop_rise, loop)
        end
        let slack_worst = min(slack_worst, slack)
        let spacing_least = min(spacing_least, spacing)
        let steps = steps + 1
      end
      let previous = decision
      let k = k + 1
    end

    * secant through the mean samples of each sign, for the one rerun
    let again = (overdrive_max gt 16m) and (positive_count gt 0) and (negative_count gt 0) and ($rerun gt 0)
    if again
      let positive_mean = positive_sum / max(positive_count, 1)
      let negative_mean = negative_sum / max(negative_count, 1)
      let local_gain = (positive_mean - negative_mean) / (2 * $amplitude)
      let new_centre = $centre - (positive_mean + negative_mean) / (2 * local_gain)
      let new_amplitude = 15m / local_gain
      echo "overdrive up to $&overdrive_max V, run again with local gain $&local_gain"
      set centre = "$&new_centre"
      set amplitude = "$&new_amplitude"
      set rerun = 0
    else
      set rerun = -1
    end
  end

  * both directions must have been seen, at 15 mV within 1 mV
  if (loop_rise eq 0) or (loop_fall eq 0) or (overdrive_max gt 16m)
    echo "tap 1 steps missing or overdrive above 16 mV"
    let loop_worst = 1000
    let slack_worst = -1000
  end
  let loop_ui = loop_worst / 80
  let overdrive_mv = overdrive * 1000
  let overdrive_max_mv = overdrive_max * 1000
  if $early eq 0
    echo "overdrive_mv = $&overdrive_mv"
    echo "overdrive_max_mv = $&overdrive_max_mv"
    echo "tap1_steps = $&steps"
    echo "clock_to_latch_ps = $&latch_worst"
    echo "sr_latch_ps = $&sr_worst"
    echo "tap_settling_ps = $&tap_worst"
    echo "tap1_loop_rise_ps = $&loop_rise"
    echo "tap1_loop_fall_ps = $&loop_fall"
    echo "tap1_loop_ps = $&loop_worst"
    echo "tap1_loop_ui = $&loop_ui"
    echo "ck180_after_ck0_late_ps = $&spacing_least"
    echo "tap1_loop_slack_late_ps = $&slack_worst"
    set slack_late = "$&slack_worst"
  else
    echo "overdrive_early_mv = $&overdrive_mv"
    echo "overdrive_max_early_mv = $&overdrive_max_mv"
    echo "tap1_steps_early = $&steps"
    echo "clock_to_latch_early_ps = $&latch_worst"
    echo "sr_latch_early_ps = $&sr_worst"
    echo "tap_settling_early_ps = $&tap_worst"
    echo "tap1_loop_early_ps = $&loop_worst"
    echo "ck180_after_ck0_early_ps = $&spacing_least"
    echo "tap1_loop_slack_early_ps = $&slack_worst"
    let slack_both = min($slack_late, slack_worst)
    echo "tap1_loop_slack_ps = $&slack_both"
  end
end
.endc
.end
