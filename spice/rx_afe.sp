.subckt rx_afe padp padn outp outn code2 code1 code0 cal nb_ctle nb_gain nb_doc vdd vss
* supply of each cell through its own ammeter
vsupply_term vdd vdd_term 0
vsupply_ctle vdd vdd_ctle 0

xterm padp padn inp inn vdd_term vss rx_term
xctle inp inn cp cn code2 code1 code0 cal nb_ctle vdd_ctle vss ctle
xgain cp cn outp outn nb_gain nb_doc vdd vss gain_stage

* routes
ccp cp vss 'max(0.15f, 0.2f*20)*cscale*wirescale'
ccn cn vss 'max(0.15f, 0.2f*20)*cscale*wirescale'
.ends rx_afe

