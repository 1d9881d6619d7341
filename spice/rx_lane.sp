.subckt rx_lane padp padn ckinp ckinn vbg rstb code2 code1 code0 cal
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 tap2_neg
+ trimde5 trimde4 trimde3 trimde2 trimde1 trimde0 trimee5 trimee4 trimee3 trimee2 trimee1 trimee0 trimdo5 trimdo4 trimdo3 trimdo2 trimdo1 trimdo0 trimeo5 trimeo4 trimeo3 trimeo2 trimeo1 trimeo0
+ thr5 thr4 thr3 thr2 thr1 thr0 thr_neg
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout7 eout6 eout5 eout4 eout3 eout2 eout1 eout0 ckdiv vdd vss
* supply of each cell through its own ammeter
vsupply_bias vdd vdd_bias 0
vsupply_clock vdd vdd_clock 0
vsupply_divider vdd vdd_divider 0
vsupply_data vdd vdd_data 0
vsupply_error vdd vdd_error 0

xbias vbg nb_ctle nb_gain nb_doc nb_sum nb_ref vdd_bias vss rx_bias
xafe padp padn sp sn code2 code1 code0 cal nb_ctle nb_gain nb_doc vdd vss rx_afe
xclock ckinp ckinn ck0 ck180 vdd_clock vss clk_buf
xdivider ck0 ck180 rstb ck2 ck4 ckdiv vdd_divider vss clk_div

* even half samples on ck0 and takes tap 1 from the odd data slicer
xeven sp sn ck0 odp odn edp edn eep een
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 tap2_neg
+ trimde5 trimde4 trimde3 trimde2 trimde1 trimde0 trimee5 trimee4 trimee3 trimee2 trimee1 trimee0
+ thr5 thr4 thr3 thr2 thr1 thr0 thr_neg nb_sum nb_ref vdd vss dfe_half
xodd sp sn ck180 edp edn odp odn eop eon
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 tap2_neg
+ trimdo5 trimdo4 trimdo3 trimdo2 trimdo1 trimdo0 trimeo5 trimeo4 trimeo3 trimeo2 trimeo1 trimeo0
+ thr5 thr4 thr3 thr2 thr1 thr0 thr_neg nb_sum nb_ref vdd vss dfe_half

* one divider clocks both demuxes, so each error bit stays with its data bit
xdata edp odp ck0 ck180 ck2 ck4 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd_data vss demux
xerror eep eop ck0 ck180 ck2 ck4 eout7 eout6 eout5 eout4 eout3 eout2 eout1 eout0 vdd_error vss demux

* routes
csp sp vss 'max(0.15f, 0.2f*60)*cscale*wirescale'
csn sn vss 'max(0.15f, 0.2f*60)*cscale*wirescale'
cck0 ck0 vss 'max(0.15f, 0.2f*100)*cscale*wirescale'
cck180 ck180 vss 'max(0.15f, 0.2f*100)*cscale*wirescale'
cck2 ck2 vss 'max(0.15f, 0.2f*40)*cscale*wirescale'
cck4 ck4 vss 'max(0.15f, 0.2f*40)*cscale*wirescale'
cnbctle nb_ctle vss 'max(0.15f, 0.2f*100)*cscale*wirescale'
cnbgain nb_gain vss 'max(0.15f, 0.2f*100)*cscale*wirescale'
cnbdoc nb_doc vss 'max(0.15f, 0.2f*100)*cscale*wirescale'
cnbsum nb_sum vss 'max(0.15f, 0.2f*150)*cscale*wirescale'
cnbref nb_ref vss 'max(0.15f, 0.2f*150)*cscale*wirescale'
.ends rx_lane
