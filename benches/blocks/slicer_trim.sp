slicer_trim design deck
* go straight to gmin stepping, because a failed first newton pass left
* some operating points on a wrong solution at ff
.option noopiter
.param trimsign=0 trimcode=0 kick=0

xref trim5 trim4 trim3 trim2 trim1 trim0 refp refn nb vdd vss slicer_trim

vdd vdd 0 {vdd}
vss vss 0 0

* start the follower loop near its operating point
.nodeset v(nb)=0.34 v(refp)=0.53 v(refn)=0.53 v(xref.unit)=0.55 v(xref.unitgate)=0.22 v(xref.mirror)=0.39

* bias
ibias vdd nb {20u/rscale}
nbias nb nb vss vss nmos_lvt l=20n nfin=4

* codes
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}
vtrim4 trim4 0 {vdd*bit(trimcode, 4)}
vtrim3 trim3 0 {vdd*bit(trimcode, 3)}
vtrim2 trim2 0 {vdd*bit(trimcode, 2)}
vtrim1 trim1 0 {vdd*bit(trimcode, 1)}
vtrim0 trim0 0 {vdd*bit(trimcode, 0)}
vtrim5 trim5 0 {vdd*trimsign}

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
* input, so a trim step reads 2.25 mV here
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

* kickback from the load pair at code 0
alterparam trimcode = 0
alterparam kick = 1
reset
tran 1p 4n
let diff = 1000*(v(refp) - v(refn))
meas tran kick_pp_mV pp diff from=1n to=4n
meas tran kick_before_edge_mV find diff at=3.88n
meas tran kick_mean_mV avg diff from=2.4n to=4n
.endc
.end
