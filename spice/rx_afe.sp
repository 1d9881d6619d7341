.subckt rx_afe padp padn outp outn code2 code1 code0 cal nb_ctle nb_gain nb_doc vdd vss
xterm padp padn inp inn vdd vss rx_term
xctle inp inn cp cn code2 code1 code0 cal nb_ctle vdd vss ctle
xgain cp cn outp outn nb_gain nb_doc vdd vss gain_stage

* routes
ccp cp vss 'max(0.15f, 0.2f*20)*cscale*wirescale'
ccn cn vss 'max(0.15f, 0.2f*20)*cscale*wirescale'
.ends rx_afe
