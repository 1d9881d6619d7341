.subckt gain_stage inp inn outp outn nb_gain nb_doc vdd vss
* supply of each cell through its own ammeter
vsupply_first vdd vdd_first 0
vsupply_second vdd vdd_second 0
vsupply_offset vdd vdd_offset 0

xfirst inp inn midp midn nb_gain vdd_first vss gain_cell
xsecond midp midn outp outn nb_gain vdd_second vss gain_cell
xoffset outp outn inp inn nb_doc vdd_offset vss doc

* inter-cell route, 20 um each side
cmidp midp vss 'max(0.15f, 0.2f*20)*cscale*wirescale'
cmidn midn vss 'max(0.15f, 0.2f*20)*cscale*wirescale'
.ends gain_stage
