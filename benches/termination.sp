differential return loss of pads, termination and ctle input
.param wirescale=1
xterm padp padn inp inn vdd 0 rx_term
xctle inp inn outp outn 0 0 0 0 nb_ctle vdd 0 ctle
xbias vbg nb_ctle nb_gain nb_doc nb_sum nb_ref vdd 0 rx_bias
vdd vdd 0 {vdd}
vref ref 0 dc 0.40
rref ref vbg 1k

* ctle load, about one gain cell input
clp outp 0 10f
cln outn 0 10f

* differential port, 50 ohm per side
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
csp sp spc 1u
csn sn snc 1u
rsp spc padp 50
rsn snc padn 50

.control
ac dec 40 10meg 6.25g
let current = ((v(spc) - v(padp)) - (v(snc) - v(padn))) / 100
let impedance = (v(padp) - v(padn)) / current
let reflection = db((impedance - 100) / (impedance + 100))
let worst = vecmax(reflection)
echo "return_loss_db = $&worst"
.endc
.end
