slicer_ref design deck
* go straight to gmin stepping, because a failed first newton pass left
* some operating points on a wrong solution at ff
.option noopiter
.param neg=0 trimsign=0 thrcode=0 trimcode=0 kick=0 flip=1

xref trim5 trim4 trim3 trim2 trim1 trim0 thr5 thr4 thr3 thr2 thr1 thr0 thr_neg refp refn nb vdd vss slicer_ref

vdd vdd 0 {vdd}
vss vss 0 0

* start the follower loop near its operating point
.nodeset v(nb)=0.34 v(refp)=0.53 v(refn)=0.53 v(xref.unit)=0.55 v(xref.unitgate)=0.22 v(xref.mirror)=0.39

* bias
ibias vdd nb {20u/rscale}
nbias nb nb vss vss nmos_lvt l=20n nfin=4

* codes
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}
vthr5 thr5 0 {vdd*bit(thrcode, 5)}
vthr4 thr4 0 {vdd*bit(thrcode, 4)}
vthr3 thr3 0 {vdd*bit(thrcode, 3)}
vthr2 thr2 0 {vdd*bit(thrcode, 2)}
vthr1 thr1 0 {vdd*bit(thrcode, 1)}
vthr0 thr0 0 {vdd*bit(thrcode, 0)}
vtrim4 trim4 0 {vdd*bit(trimcode, 4)}
vtrim3 trim3 0 {vdd*bit(trimcode, 3)}
vtrim2 trim2 0 {vdd*bit(trimcode, 2)}
vtrim1 trim1 0 {vdd*bit(trimcode, 1)}
vtrim0 trim0 0 {vdd*bit(trimcode, 0)}
vtrim5 trim5 0 {vdd*trimsign}
vneg thr_neg 0 dc {vdd*neg} pulse({vdd*neg} {vdd*(neg + flip*(1 - 2*neg))} 1n 15p 15p 10n 20n)

* strongarm reference pair gates and 20 um of wire per side
* with kick=1 one drain and the common source swing every 160 ps, as in a
* decision that always resolves the same way
vsa sa 0 dc 0.25 pulse(0.25 {0.25*(1 - kick)} 1n 15p 15p 65p 160p)
vldp ldp 0 dc {vdd} pulse({vdd} {vdd*(1 - kick)} 1n 15p 15p 50p 160p)
vldn ldn 0 {vdd}
nlp ldp refp sa vss nmos_lvt l=20n nfin=8
nln ldn refn sa vss nmos_lvt l=20n nfin=8
cwp refp 0 {4f*cscale*wirescale}
cwn refn 0 {4f*cscale*wirescale}

.control
set num_threads=1

op
let supply_uA = -1e6*i(vdd)
let cm_mV = 1000*(v(refp) + v(refn))/2
print supply_uA cm_mV
print v(xref.unit) v(xref.unitgate) v(xref.mirror)

* the strongarm's reference pair passes about 0.9 of refp - refn to its
* input, so a threshold step reads 3.37 mV here and a trim step 2.25 mV
* threshold dac, both signs
foreach sign 0 1
  alterparam neg = $sign
  set previous = 0
  set step_max = -1e3
  set step_min = 1e3
  set cm_max = 0
  set cm_min = 1e3
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    alterparam thrcode = $code
    reset
    op
    let diff = 1000*(v(refp) - v(refn))
    let cm = 1000*(v(refp) + v(refn))/2
    let step = abs(diff) - abs($previous)
    if $code > 0
      let value = max(step, $step_max)
      set step_max = $&value
      let value = min(step, $step_min)
      set step_min = $&value
    end
    let value = max(cm, $cm_max)
    set cm_max = $&value
    let value = min(cm, $cm_min)
    set cm_min = $&value
    set previous = $&diff
    if $code = 0
      echo thr_neg$sign: code0_mV = $&diff
    end
    if $code = 1
      echo thr_neg$sign: code1_mV = $&diff
    end
    if $code = 31
      echo thr_neg$sign: code31_mV = $&diff
      set full31 = $&diff
    end
    if $code = 32
      echo thr_neg$sign: code32_mV = $&diff
    end
    if $code = 63
      echo thr_neg$sign: code63_mV = $&diff
    end
  end
  let step = $previous/63
  let dnl = max(abs($step_max/abs(step) - 1), abs($step_min/abs(step) - 1))
  echo thr_neg$sign: step_mV = $&step
  echo thr_neg$sign: dnl_worst_lsb = $&dnl
  echo thr_neg$sign: cm_min_mV = $cm_min
  echo thr_neg$sign: cm_max_mV = $cm_max
end
alterparam neg = 0
alterparam thrcode = 0

* trim dac, both signs
foreach sign 0 1
  alterparam trimsign = $sign
  set previous = 0
  set step_max = -1e3
  set step_min = 1e3
  set cm_max = 0
  set cm_min = 1e3
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam trimcode = $code
    reset
    op
    let diff = 1000*(v(refp) - v(refn))
    let cm = 1000*(v(refp) + v(refn))/2
    let step = abs(diff) - abs($previous)
    if $code > 0
      let value = max(step, $step_max)
      set step_max = $&value
      let value = min(step, $step_min)
      set step_min = $&value
    end
    let value = max(cm, $cm_max)
    set cm_max = $&value
    let value = min(cm, $cm_min)
    set cm_min = $&value
    set previous = $&diff
    if $code = 0
      echo trim5_$sign: code0_mV = $&diff
    end
    if $code = 1
      echo trim5_$sign: code1_mV = $&diff
    end
    if $code = 31
      echo trim5_$sign: code31_mV = $&diff
      set full31 = $&diff
    end
  end
  let step = $previous/31
  let dnl = max(abs($step_max/abs(step) - 1), abs($step_min/abs(step) - 1))
  echo trim5_$sign: step_mV = $&step
  echo trim5_$sign: dnl_worst_lsb = $&dnl
  echo trim5_$sign: cm_min_mV = $cm_min
  echo trim5_$sign: cm_max_mV = $cm_max
end
alterparam trimsign = 0
alterparam trimcode = 0

* settling after the sign flips at thr 63
alterparam trimsign = 0
alterparam thrcode = 63
alterparam neg = 0
reset
tran 1p 11n
let diff = 1000*(v(refp) - v(refn))
meas tran final find diff at=10.9n
let error = abs(diff - final)
meas tran settle_half_lsb_s trig v(thr_neg) val=0.35 rise=1 targ error val=1.5 fall=last

* kickback from the load pair at code 0
* the sign held still, so the slow settling of its flip stays out of the kickback
alterparam thrcode = 0
alterparam flip = 0
alterparam kick = 1
reset
tran 1p 4n
let diff = 1000*(v(refp) - v(refn))
meas tran kick_pp_mV pp diff from=1n to=4n
meas tran kick_before_edge_mV find diff at=3.88n
meas tran kick_mean_mV avg diff from=2.4n to=4n
.endc
.end
