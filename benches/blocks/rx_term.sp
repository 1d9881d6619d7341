rx_term centre tap and termination resistance
xterm padp padn inp inn vdd 0 rx_term
vdd vdd 0 {vdd}

* differential test current, leaves the common mode alone
itest padn padp dc 1m

.control
op
let centre = (v(padp) + v(padn)) / 2
let side = (v(padp) - v(padn)) / 2e-3
let divider = -i(vdd) * 1e6
let input_offset = (v(inp) - v(padp)) * 1e3
echo "centre_tap_v = $&centre"
echo "termination_ohm = $&side"
echo "divider_ua = $&divider"
echo "input_offset_mv = $&input_offset"
.endc
.end
