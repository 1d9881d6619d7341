.subckt dfe_half inp inn ck d1p d1n dp dn ep en
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 tap2_neg
+ trimd5 trimd4 trimd3 trimd2 trimd1 trimd0 trime5 trime4 trime3 trime2 trime1 trime0
+ thr5 thr4 thr3 thr2 thr1 thr0 thr_neg nb_sum nb_ref vdd vss
* supply of each cell through its own ammeter
vsupply_sum vdd vdd_sum 0
vsupply_data vdd vdd_data 0
vsupply_error vdd vdd_error 0
vsupply_refd vdd vdd_refd 0
vsupply_refe vdd vdd_refe 0

* summer, tap 2 from the own data slicer
xsum inp inn yp yn d1p d1n d2p d2n
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 nb_sum vdd_sum vss summer

* tap 2 sign, transmission gates that swap the own decision while tap2_neg is set.
* The sign is static, so the gates add only their resistance to the tap-2 path,
* which has two UI to settle. Kit XORs here lost the operating point at ff
nsignp tap2_pos tap2_neg vdd_sum vdd_sum pmos_lvt l=20n nfin=2 asej='2 * 1.458e-15' adej='2 * 1.458e-15' psej='2 * 54e-9 + 108e-9' pdej='2 * 54e-9 + 108e-9'
nsignn tap2_pos tap2_neg vss vss nmos_lvt l=20n nfin=2 asej='2 * 1.458e-15' adej='2 * 1.458e-15' psej='2 * 54e-9 + 108e-9' pdej='2 * 54e-9 + 108e-9'
nsamepn d2p tap2_pos dp vss nmos_lvt l=20n nfin=2 asej='2 * 1.458e-15' adej='2 * 1.458e-15' psej='2 * 54e-9 + 108e-9' pdej='2 * 54e-9 + 108e-9'
nsamepp d2p tap2_neg dp vdd_sum pmos_lvt l=20n nfin=2 asej='2 * 1.458e-15' adej='2 * 1.458e-15' psej='2 * 54e-9 + 108e-9' pdej='2 * 54e-9 + 108e-9'
nsamenn d2n tap2_pos dn vss nmos_lvt l=20n nfin=2 asej='2 * 1.458e-15' adej='2 * 1.458e-15' psej='2 * 54e-9 + 108e-9' pdej='2 * 54e-9 + 108e-9'
nsamenp d2n tap2_neg dn vdd_sum pmos_lvt l=20n nfin=2 asej='2 * 1.458e-15' adej='2 * 1.458e-15' psej='2 * 54e-9 + 108e-9' pdej='2 * 54e-9 + 108e-9'
nswappn d2p tap2_neg dn vss nmos_lvt l=20n nfin=2 asej='2 * 1.458e-15' adej='2 * 1.458e-15' psej='2 * 54e-9 + 108e-9' pdej='2 * 54e-9 + 108e-9'
nswappp d2p tap2_pos dn vdd_sum pmos_lvt l=20n nfin=2 asej='2 * 1.458e-15' adej='2 * 1.458e-15' psej='2 * 54e-9 + 108e-9' pdej='2 * 54e-9 + 108e-9'
nswapnn d2n tap2_neg dp vss nmos_lvt l=20n nfin=2 asej='2 * 1.458e-15' adej='2 * 1.458e-15' psej='2 * 54e-9 + 108e-9' pdej='2 * 54e-9 + 108e-9'
nswapnp d2n tap2_pos dp vdd_sum pmos_lvt l=20n nfin=2 asej='2 * 1.458e-15' adej='2 * 1.458e-15' psej='2 * 54e-9 + 108e-9' pdej='2 * 54e-9 + 108e-9'

* data and error slicers
xdata yp yn rdp rdn ck dp dn vdd_data vss strongarm
xerror yp yn rep ren ck ep en vdd_error vss strongarm

* references, the data slicer's with trim only
xrefd trimd5 trimd4 trimd3 trimd2 trimd1 trimd0 rdp rdn nb_ref vdd_refd vss slicer_trim
xrefe trime5 trime4 trime3 trime2 trime1 trime0 thr5 thr4 thr3 thr2 thr1 thr0 thr_neg rep ren nb_ref vdd_refe vss slicer_ref

* routes
cyp yp vss 'max(0.15f, 0.2f*30)*cscale*wirescale'
cyn yn vss 'max(0.15f, 0.2f*30)*cscale*wirescale'
cdp dp vss 'max(0.15f, 0.2f*60)*cscale*wirescale'
cdn dn vss 'max(0.15f, 0.2f*60)*cscale*wirescale'
cd2p d2p vss 'max(0.15f, 0.2f*10)*cscale*wirescale'
cd2n d2n vss 'max(0.15f, 0.2f*10)*cscale*wirescale'
cep ep vss 'max(0.15f, 0.2f*30)*cscale*wirescale'
cen en vss 'max(0.15f, 0.2f*30)*cscale*wirescale'
.ends dfe_half
