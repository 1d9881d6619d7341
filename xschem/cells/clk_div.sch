v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck180}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rstb}
C {opin.sym} -400 120 0 0 {name=p4 lab=ck2}
C {opin.sym} -400 160 0 0 {name=p5 lab=ck4}
C {opin.sym} -400 200 0 0 {name=p6 lab=ckdiv}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {ck0 complement} -40 -90 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NC0p model=pmos_lvt l=20n nfin=4 m=1}
T {4 fins: 4 flops, 24 fins of gate} 30 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ck0b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 120 0 0 {name=NC0n model=nmos_lvt l=20n nfin=4 m=1}
T {same as its pfet} 30 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=ck0b}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=ck0}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {reset synchronizer, rstb on ck0} -40 310 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=NSmtn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: master input, open while ck0 low} 30 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=s_m}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ck0b}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=rstb}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
C {pfet.sym} 0 520 0 0 {name=NSmtp model=pmos_lvt l=20n nfin=2 m=1}
T {same as its nfet, passes a high level} 30 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 490 0 1 {name=l13 lab=s_m}
C {lab_pin.sym} -20 520 0 0 {name=l14 lab=ck0}
C {lab_pin.sym} 20 550 0 1 {name=l15 lab=rstb}
C {lab_pin.sym} 20 520 0 1 {name=l16 lab=vdd}
C {pfet.sym} 0 640 0 0 {name=NSmip model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives s through the slave gate} 30 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=s_mb}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=s_m}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
C {nfet.sym} 0 760 0 0 {name=NSmin model=nmos_lvt l=20n nfin=2 m=1}
T {same as its pfet} 30 770 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 730 0 1 {name=l21 lab=s_mb}
C {lab_pin.sym} -20 760 0 0 {name=l22 lab=s_m}
C {lab_pin.sym} 20 790 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=l24 lab=vss}
C {pfet.sym} 250 400 0 0 {name=NSmfp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds m only} 280 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 370 0 1 {name=l25 lab=s_fm}
C {lab_pin.sym} 230 400 0 0 {name=l26 lab=s_mb}
C {lab_pin.sym} 270 430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 270 400 0 1 {name=l28 lab=vdd}
C {nfet.sym} 250 520 0 0 {name=NSmfn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds m only} 280 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 490 0 1 {name=l29 lab=s_fm}
C {lab_pin.sym} 230 520 0 0 {name=l30 lab=s_mb}
C {lab_pin.sym} 270 550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 270 520 0 1 {name=l32 lab=vss}
C {nfet.sym} 250 640 0 0 {name=NSmkn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the master loop while ck0 high} 280 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 610 0 1 {name=l33 lab=s_m}
C {lab_pin.sym} 230 640 0 0 {name=l34 lab=ck0}
C {lab_pin.sym} 270 670 0 1 {name=l35 lab=s_fm}
C {lab_pin.sym} 270 640 0 1 {name=l36 lab=vss}
C {pfet.sym} 250 760 0 0 {name=NSmkp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the master loop, high level} 280 770 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 730 0 1 {name=l37 lab=s_m}
C {lab_pin.sym} 230 760 0 0 {name=l38 lab=ck0b}
C {lab_pin.sym} 270 790 0 1 {name=l39 lab=s_fm}
C {lab_pin.sym} 270 760 0 1 {name=l40 lab=vdd}
C {nfet.sym} 500 400 0 0 {name=NSstn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: slave input, open while ck0 high} 530 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 370 0 1 {name=l41 lab=s_s}
C {lab_pin.sym} 480 400 0 0 {name=l42 lab=ck0}
C {lab_pin.sym} 520 430 0 1 {name=l43 lab=s_mb}
C {lab_pin.sym} 520 400 0 1 {name=l44 lab=vss}
C {pfet.sym} 500 520 0 0 {name=NSstp model=pmos_lvt l=20n nfin=2 m=1}
T {same as its nfet, passes a high level} 530 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 490 0 1 {name=l45 lab=s_s}
C {lab_pin.sym} 480 520 0 0 {name=l46 lab=ck0b}
C {lab_pin.sym} 520 550 0 1 {name=l47 lab=s_mb}
C {lab_pin.sym} 520 520 0 1 {name=l48 lab=vdd}
C {pfet.sym} 500 640 0 0 {name=NSsip model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q into the next flop} 530 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 610 0 1 {name=l49 lab=rstbs}
C {lab_pin.sym} 480 640 0 0 {name=l50 lab=s_s}
C {lab_pin.sym} 520 670 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 520 640 0 1 {name=l52 lab=vdd}
C {nfet.sym} 500 760 0 0 {name=NSsin model=nmos_lvt l=20n nfin=2 m=1}
T {same as its pfet} 530 770 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 730 0 1 {name=l53 lab=rstbs}
C {lab_pin.sym} 480 760 0 0 {name=l54 lab=s_s}
C {lab_pin.sym} 520 790 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 760 0 1 {name=l56 lab=vss}
C {pfet.sym} 750 400 0 0 {name=NSsfp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds s only} 780 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 370 0 1 {name=l57 lab=s_fs}
C {lab_pin.sym} 730 400 0 0 {name=l58 lab=rstbs}
C {lab_pin.sym} 770 430 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 770 400 0 1 {name=l60 lab=vdd}
C {nfet.sym} 750 520 0 0 {name=NSsfn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds s only} 780 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 490 0 1 {name=l61 lab=s_fs}
C {lab_pin.sym} 730 520 0 0 {name=l62 lab=rstbs}
C {lab_pin.sym} 770 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 770 520 0 1 {name=l64 lab=vss}
C {nfet.sym} 750 640 0 0 {name=NSskn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the slave loop while ck0 low} 780 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 610 0 1 {name=l65 lab=s_s}
C {lab_pin.sym} 730 640 0 0 {name=l66 lab=ck0b}
C {lab_pin.sym} 770 670 0 1 {name=l67 lab=s_fs}
C {lab_pin.sym} 770 640 0 1 {name=l68 lab=vss}
C {pfet.sym} 750 760 0 0 {name=NSskp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the slave loop, high level} 780 770 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 730 0 1 {name=l69 lab=s_s}
C {lab_pin.sym} 730 760 0 0 {name=l70 lab=ck0}
C {lab_pin.sym} 770 790 0 1 {name=l71 lab=s_fs}
C {lab_pin.sym} 770 760 0 1 {name=l72 lab=vdd}
T {rst, high in reset} 1060 310 0 0 0.2 0.2 {}
C {pfet.sym} 1100 400 0 0 {name=NRp model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: two gates and the counter span} 1130 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 370 0 1 {name=l73 lab=rst}
C {lab_pin.sym} 1080 400 0 0 {name=l74 lab=rstbs}
C {lab_pin.sym} 1120 430 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1120 400 0 1 {name=l76 lab=vdd}
C {nfet.sym} 1100 520 0 0 {name=NRn model=nmos_lvt l=20n nfin=2 m=1}
T {same as its pfet} 1130 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 490 0 1 {name=l77 lab=rst}
C {lab_pin.sym} 1080 520 0 0 {name=l78 lab=rstbs}
C {lab_pin.sym} 1120 550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1120 520 0 1 {name=l80 lab=vss}
T {half = nor(half, rst) on ck0} 1560 310 0 0 0.2 0.2 {}
C {pfet.sym} 1600 400 0 0 {name=NTgp1 model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: two pfets in series against one nfet} 1630 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 370 0 1 {name=l81 lab=t_n}
C {lab_pin.sym} 1580 400 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 1620 430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1600 520 0 0 {name=NTgp2 model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: stacked with the reset pfet} 1630 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 490 0 1 {name=l85 lab=t_d}
C {lab_pin.sym} 1580 520 0 0 {name=l86 lab=half}
C {lab_pin.sym} 1620 550 0 1 {name=l87 lab=t_n}
C {lab_pin.sym} 1620 520 0 1 {name=l88 lab=vdd}
C {nfet.sym} 1600 640 0 0 {name=NTgn1 model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: light load into the flop} 1630 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 610 0 1 {name=l89 lab=t_d}
C {lab_pin.sym} 1580 640 0 0 {name=l90 lab=half}
C {lab_pin.sym} 1620 670 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1620 640 0 1 {name=l92 lab=vss}
C {nfet.sym} 1600 760 0 0 {name=NTgn2 model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: reset clears half} 1630 770 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 730 0 1 {name=l93 lab=t_d}
C {lab_pin.sym} 1580 760 0 0 {name=l94 lab=rst}
C {lab_pin.sym} 1620 790 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1620 760 0 1 {name=l96 lab=vss}
T {toggle flop} -40 1010 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=NTmtn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: master input, open while ck0 low} 30 1110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=t_m}
C {lab_pin.sym} -20 1100 0 0 {name=l98 lab=ck0b}
C {lab_pin.sym} 20 1130 0 1 {name=l99 lab=t_d}
C {lab_pin.sym} 20 1100 0 1 {name=l100 lab=vss}
C {pfet.sym} 0 1220 0 0 {name=NTmtp model=pmos_lvt l=20n nfin=2 m=1}
T {same as its nfet, passes a high level} 30 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1190 0 1 {name=l101 lab=t_m}
C {lab_pin.sym} -20 1220 0 0 {name=l102 lab=ck0}
C {lab_pin.sym} 20 1250 0 1 {name=l103 lab=t_d}
C {lab_pin.sym} 20 1220 0 1 {name=l104 lab=vdd}
C {pfet.sym} 0 1340 0 0 {name=NTmip model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives s through the slave gate} 30 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1310 0 1 {name=l105 lab=t_mb}
C {lab_pin.sym} -20 1340 0 0 {name=l106 lab=t_m}
C {lab_pin.sym} 20 1370 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1340 0 1 {name=l108 lab=vdd}
C {nfet.sym} 0 1460 0 0 {name=NTmin model=nmos_lvt l=20n nfin=2 m=1}
T {same as its pfet} 30 1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1430 0 1 {name=l109 lab=t_mb}
C {lab_pin.sym} -20 1460 0 0 {name=l110 lab=t_m}
C {lab_pin.sym} 20 1490 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 1460 0 1 {name=l112 lab=vss}
C {pfet.sym} 250 1100 0 0 {name=NTmfp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds m only} 280 1110 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 1070 0 1 {name=l113 lab=t_fm}
C {lab_pin.sym} 230 1100 0 0 {name=l114 lab=t_mb}
C {lab_pin.sym} 270 1130 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 270 1100 0 1 {name=l116 lab=vdd}
C {nfet.sym} 250 1220 0 0 {name=NTmfn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds m only} 280 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 1190 0 1 {name=l117 lab=t_fm}
C {lab_pin.sym} 230 1220 0 0 {name=l118 lab=t_mb}
C {lab_pin.sym} 270 1250 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 270 1220 0 1 {name=l120 lab=vss}
C {nfet.sym} 250 1340 0 0 {name=NTmkn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the master loop while ck0 high} 280 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 1310 0 1 {name=l121 lab=t_m}
C {lab_pin.sym} 230 1340 0 0 {name=l122 lab=ck0}
C {lab_pin.sym} 270 1370 0 1 {name=l123 lab=t_fm}
C {lab_pin.sym} 270 1340 0 1 {name=l124 lab=vss}
C {pfet.sym} 250 1460 0 0 {name=NTmkp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the master loop, high level} 280 1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 1430 0 1 {name=l125 lab=t_m}
C {lab_pin.sym} 230 1460 0 0 {name=l126 lab=ck0b}
C {lab_pin.sym} 270 1490 0 1 {name=l127 lab=t_fm}
C {lab_pin.sym} 270 1460 0 1 {name=l128 lab=vdd}
C {nfet.sym} 500 1100 0 0 {name=NTstn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: slave input, open while ck0 high} 530 1110 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1070 0 1 {name=l129 lab=t_s}
C {lab_pin.sym} 480 1100 0 0 {name=l130 lab=ck0}
C {lab_pin.sym} 520 1130 0 1 {name=l131 lab=t_mb}
C {lab_pin.sym} 520 1100 0 1 {name=l132 lab=vss}
C {pfet.sym} 500 1220 0 0 {name=NTstp model=pmos_lvt l=20n nfin=2 m=1}
T {same as its nfet, passes a high level} 530 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1190 0 1 {name=l133 lab=t_s}
C {lab_pin.sym} 480 1220 0 0 {name=l134 lab=ck0b}
C {lab_pin.sym} 520 1250 0 1 {name=l135 lab=t_mb}
C {lab_pin.sym} 520 1220 0 1 {name=l136 lab=vdd}
C {pfet.sym} 500 1340 0 0 {name=NTsip model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q into the next flop} 530 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1310 0 1 {name=l137 lab=half}
C {lab_pin.sym} 480 1340 0 0 {name=l138 lab=t_s}
C {lab_pin.sym} 520 1370 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 520 1340 0 1 {name=l140 lab=vdd}
C {nfet.sym} 500 1460 0 0 {name=NTsin model=nmos_lvt l=20n nfin=2 m=1}
T {same as its pfet} 530 1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1430 0 1 {name=l141 lab=half}
C {lab_pin.sym} 480 1460 0 0 {name=l142 lab=t_s}
C {lab_pin.sym} 520 1490 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 520 1460 0 1 {name=l144 lab=vss}
C {pfet.sym} 750 1100 0 0 {name=NTsfp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds s only} 780 1110 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 1070 0 1 {name=l145 lab=t_fs}
C {lab_pin.sym} 730 1100 0 0 {name=l146 lab=half}
C {lab_pin.sym} 770 1130 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 770 1100 0 1 {name=l148 lab=vdd}
C {nfet.sym} 750 1220 0 0 {name=NTsfn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds s only} 780 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 1190 0 1 {name=l149 lab=t_fs}
C {lab_pin.sym} 730 1220 0 0 {name=l150 lab=half}
C {lab_pin.sym} 770 1250 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 770 1220 0 1 {name=l152 lab=vss}
C {nfet.sym} 750 1340 0 0 {name=NTskn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the slave loop while ck0 low} 780 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 1310 0 1 {name=l153 lab=t_s}
C {lab_pin.sym} 730 1340 0 0 {name=l154 lab=ck0b}
C {lab_pin.sym} 770 1370 0 1 {name=l155 lab=t_fs}
C {lab_pin.sym} 770 1340 0 1 {name=l156 lab=vss}
C {pfet.sym} 750 1460 0 0 {name=NTskp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the slave loop, high level} 780 1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 1430 0 1 {name=l157 lab=t_s}
C {lab_pin.sym} 730 1460 0 0 {name=l158 lab=ck0}
C {lab_pin.sym} 770 1490 0 1 {name=l159 lab=t_fs}
C {lab_pin.sym} 770 1460 0 1 {name=l160 lab=vdd}
T {johnson counter, first bit, cleared by rst} 1060 1010 0 0 0.2 0.2 {}
C {pfet.sym} 1100 1100 0 0 {name=NAgp1 model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: two pfets in series against one nfet} 1130 1110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1070 0 1 {name=l161 lab=a_n}
C {lab_pin.sym} 1080 1100 0 0 {name=l162 lab=rst}
C {lab_pin.sym} 1120 1130 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1120 1100 0 1 {name=l164 lab=vdd}
C {pfet.sym} 1100 1220 0 0 {name=NAgp2 model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: stacked with the reset pfet} 1130 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1190 0 1 {name=l165 lab=a_d}
C {lab_pin.sym} 1080 1220 0 0 {name=l166 lab=quadn}
C {lab_pin.sym} 1120 1250 0 1 {name=l167 lab=a_n}
C {lab_pin.sym} 1120 1220 0 1 {name=l168 lab=vdd}
C {nfet.sym} 1100 1340 0 0 {name=NAgn1 model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: light load into the flop} 1130 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1310 0 1 {name=l169 lab=a_d}
C {lab_pin.sym} 1080 1340 0 0 {name=l170 lab=quadn}
C {lab_pin.sym} 1120 1370 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1120 1340 0 1 {name=l172 lab=vss}
C {nfet.sym} 1100 1460 0 0 {name=NAgn2 model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: reset clears quada} 1130 1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1430 0 1 {name=l173 lab=a_d}
C {lab_pin.sym} 1080 1460 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 1120 1490 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1120 1460 0 1 {name=l176 lab=vss}
T {johnson counter, first bit} -40 1710 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=NAmtn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: master input, open while ck0 low} 30 1810 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 1 {name=l177 lab=a_m}
C {lab_pin.sym} -20 1800 0 0 {name=l178 lab=ck0b}
C {lab_pin.sym} 20 1830 0 1 {name=l179 lab=a_d}
C {lab_pin.sym} 20 1800 0 1 {name=l180 lab=vss}
C {pfet.sym} 0 1920 0 0 {name=NAmtp model=pmos_lvt l=20n nfin=2 m=1}
T {same as its nfet, passes a high level} 30 1930 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1890 0 1 {name=l181 lab=a_m}
C {lab_pin.sym} -20 1920 0 0 {name=l182 lab=ck0}
C {lab_pin.sym} 20 1950 0 1 {name=l183 lab=a_d}
C {lab_pin.sym} 20 1920 0 1 {name=l184 lab=vdd}
C {pfet.sym} 0 2040 0 0 {name=NAmip model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives s through the slave gate} 30 2050 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2010 0 1 {name=l185 lab=a_mb}
C {lab_pin.sym} -20 2040 0 0 {name=l186 lab=a_m}
C {lab_pin.sym} 20 2070 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20 2040 0 1 {name=l188 lab=vdd}
C {nfet.sym} 0 2160 0 0 {name=NAmin model=nmos_lvt l=20n nfin=2 m=1}
T {same as its pfet} 30 2170 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2130 0 1 {name=l189 lab=a_mb}
C {lab_pin.sym} -20 2160 0 0 {name=l190 lab=a_m}
C {lab_pin.sym} 20 2190 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 20 2160 0 1 {name=l192 lab=vss}
C {pfet.sym} 250 1800 0 0 {name=NAmfp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds m only} 280 1810 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 1770 0 1 {name=l193 lab=a_fm}
C {lab_pin.sym} 230 1800 0 0 {name=l194 lab=a_mb}
C {lab_pin.sym} 270 1830 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 270 1800 0 1 {name=l196 lab=vdd}
C {nfet.sym} 250 1920 0 0 {name=NAmfn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds m only} 280 1930 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 1890 0 1 {name=l197 lab=a_fm}
C {lab_pin.sym} 230 1920 0 0 {name=l198 lab=a_mb}
C {lab_pin.sym} 270 1950 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 270 1920 0 1 {name=l200 lab=vss}
C {nfet.sym} 250 2040 0 0 {name=NAmkn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the master loop while ck0 high} 280 2050 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 2010 0 1 {name=l201 lab=a_m}
C {lab_pin.sym} 230 2040 0 0 {name=l202 lab=ck0}
C {lab_pin.sym} 270 2070 0 1 {name=l203 lab=a_fm}
C {lab_pin.sym} 270 2040 0 1 {name=l204 lab=vss}
C {pfet.sym} 250 2160 0 0 {name=NAmkp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the master loop, high level} 280 2170 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 2130 0 1 {name=l205 lab=a_m}
C {lab_pin.sym} 230 2160 0 0 {name=l206 lab=ck0b}
C {lab_pin.sym} 270 2190 0 1 {name=l207 lab=a_fm}
C {lab_pin.sym} 270 2160 0 1 {name=l208 lab=vdd}
C {nfet.sym} 500 1800 0 0 {name=NAstn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: slave input, open while ck0 high} 530 1810 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1770 0 1 {name=l209 lab=a_s}
C {lab_pin.sym} 480 1800 0 0 {name=l210 lab=ck0}
C {lab_pin.sym} 520 1830 0 1 {name=l211 lab=a_mb}
C {lab_pin.sym} 520 1800 0 1 {name=l212 lab=vss}
C {pfet.sym} 500 1920 0 0 {name=NAstp model=pmos_lvt l=20n nfin=2 m=1}
T {same as its nfet, passes a high level} 530 1930 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 1890 0 1 {name=l213 lab=a_s}
C {lab_pin.sym} 480 1920 0 0 {name=l214 lab=ck0b}
C {lab_pin.sym} 520 1950 0 1 {name=l215 lab=a_mb}
C {lab_pin.sym} 520 1920 0 1 {name=l216 lab=vdd}
C {pfet.sym} 500 2040 0 0 {name=NAsip model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q into the next flop} 530 2050 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2010 0 1 {name=l217 lab=quada}
C {lab_pin.sym} 480 2040 0 0 {name=l218 lab=a_s}
C {lab_pin.sym} 520 2070 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 520 2040 0 1 {name=l220 lab=vdd}
C {nfet.sym} 500 2160 0 0 {name=NAsin model=nmos_lvt l=20n nfin=2 m=1}
T {same as its pfet} 530 2170 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2130 0 1 {name=l221 lab=quada}
C {lab_pin.sym} 480 2160 0 0 {name=l222 lab=a_s}
C {lab_pin.sym} 520 2190 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 520 2160 0 1 {name=l224 lab=vss}
C {pfet.sym} 750 1800 0 0 {name=NAsfp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds s only} 780 1810 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 1770 0 1 {name=l225 lab=a_fs}
C {lab_pin.sym} 730 1800 0 0 {name=l226 lab=quada}
C {lab_pin.sym} 770 1830 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 770 1800 0 1 {name=l228 lab=vdd}
C {nfet.sym} 750 1920 0 0 {name=NAsfn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds s only} 780 1930 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 1890 0 1 {name=l229 lab=a_fs}
C {lab_pin.sym} 730 1920 0 0 {name=l230 lab=quada}
C {lab_pin.sym} 770 1950 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 770 1920 0 1 {name=l232 lab=vss}
C {nfet.sym} 750 2040 0 0 {name=NAskn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the slave loop while ck0 low} 780 2050 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 2010 0 1 {name=l233 lab=a_s}
C {lab_pin.sym} 730 2040 0 0 {name=l234 lab=ck0b}
C {lab_pin.sym} 770 2070 0 1 {name=l235 lab=a_fs}
C {lab_pin.sym} 770 2040 0 1 {name=l236 lab=vss}
C {pfet.sym} 750 2160 0 0 {name=NAskp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the slave loop, high level} 780 2170 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 2130 0 1 {name=l237 lab=a_s}
C {lab_pin.sym} 730 2160 0 0 {name=l238 lab=ck0}
C {lab_pin.sym} 770 2190 0 1 {name=l239 lab=a_fs}
C {lab_pin.sym} 770 2160 0 1 {name=l240 lab=vdd}
T {second bit takes not quada} 1060 1710 0 0 0.2 0.2 {}
C {pfet.sym} 1100 1800 0 0 {name=NBgp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: one flop input} 1130 1810 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1770 0 1 {name=l241 lab=b_d}
C {lab_pin.sym} 1080 1800 0 0 {name=l242 lab=quada}
C {lab_pin.sym} 1120 1830 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1120 1800 0 1 {name=l244 lab=vdd}
C {nfet.sym} 1100 1920 0 0 {name=NBgn model=nmos_lvt l=20n nfin=1 m=1}
T {same as its pfet} 1130 1930 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1890 0 1 {name=l245 lab=b_d}
C {lab_pin.sym} 1080 1920 0 0 {name=l246 lab=quada}
C {lab_pin.sym} 1120 1950 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1120 1920 0 1 {name=l248 lab=vss}
T {johnson counter, second bit, set by rst} -40 2410 0 0 0.2 0.2 {}
C {nfet.sym} 0 2500 0 0 {name=NBmtn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: master input, open while ck0 low} 30 2510 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2470 0 1 {name=l249 lab=b_m}
C {lab_pin.sym} -20 2500 0 0 {name=l250 lab=ck0b}
C {lab_pin.sym} 20 2530 0 1 {name=l251 lab=b_d}
C {lab_pin.sym} 20 2500 0 1 {name=l252 lab=vss}
C {pfet.sym} 0 2620 0 0 {name=NBmtp model=pmos_lvt l=20n nfin=2 m=1}
T {same as its nfet, passes a high level} 30 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2590 0 1 {name=l253 lab=b_m}
C {lab_pin.sym} -20 2620 0 0 {name=l254 lab=ck0}
C {lab_pin.sym} 20 2650 0 1 {name=l255 lab=b_d}
C {lab_pin.sym} 20 2620 0 1 {name=l256 lab=vdd}
C {pfet.sym} 0 2740 0 0 {name=NBmip model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives s through the slave gate} 30 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2710 0 1 {name=l257 lab=b_mb}
C {lab_pin.sym} -20 2740 0 0 {name=l258 lab=b_m}
C {lab_pin.sym} 20 2770 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 20 2740 0 1 {name=l260 lab=vdd}
C {nfet.sym} 0 2860 0 0 {name=NBmin model=nmos_lvt l=20n nfin=2 m=1}
T {same as its pfet} 30 2870 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2830 0 1 {name=l261 lab=b_mb}
C {lab_pin.sym} -20 2860 0 0 {name=l262 lab=b_m}
C {lab_pin.sym} 20 2890 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l264 lab=vss}
C {pfet.sym} 250 2500 0 0 {name=NBmfp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds m only} 280 2510 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 2470 0 1 {name=l265 lab=b_fm}
C {lab_pin.sym} 230 2500 0 0 {name=l266 lab=b_mb}
C {lab_pin.sym} 270 2530 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 270 2500 0 1 {name=l268 lab=vdd}
C {nfet.sym} 250 2620 0 0 {name=NBmfn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds m only} 280 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 2590 0 1 {name=l269 lab=b_fm}
C {lab_pin.sym} 230 2620 0 0 {name=l270 lab=b_mb}
C {lab_pin.sym} 270 2650 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 270 2620 0 1 {name=l272 lab=vss}
C {nfet.sym} 250 2740 0 0 {name=NBmkn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the master loop while ck0 high} 280 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 2710 0 1 {name=l273 lab=b_m}
C {lab_pin.sym} 230 2740 0 0 {name=l274 lab=ck0}
C {lab_pin.sym} 270 2770 0 1 {name=l275 lab=b_fm}
C {lab_pin.sym} 270 2740 0 1 {name=l276 lab=vss}
C {pfet.sym} 250 2860 0 0 {name=NBmkp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the master loop, high level} 280 2870 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 2830 0 1 {name=l277 lab=b_m}
C {lab_pin.sym} 230 2860 0 0 {name=l278 lab=ck0b}
C {lab_pin.sym} 270 2890 0 1 {name=l279 lab=b_fm}
C {lab_pin.sym} 270 2860 0 1 {name=l280 lab=vdd}
C {nfet.sym} 500 2500 0 0 {name=NBstn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: slave input, open while ck0 high} 530 2510 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2470 0 1 {name=l281 lab=b_s}
C {lab_pin.sym} 480 2500 0 0 {name=l282 lab=ck0}
C {lab_pin.sym} 520 2530 0 1 {name=l283 lab=b_mb}
C {lab_pin.sym} 520 2500 0 1 {name=l284 lab=vss}
C {pfet.sym} 500 2620 0 0 {name=NBstp model=pmos_lvt l=20n nfin=2 m=1}
T {same as its nfet, passes a high level} 530 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2590 0 1 {name=l285 lab=b_s}
C {lab_pin.sym} 480 2620 0 0 {name=l286 lab=ck0b}
C {lab_pin.sym} 520 2650 0 1 {name=l287 lab=b_mb}
C {lab_pin.sym} 520 2620 0 1 {name=l288 lab=vdd}
C {pfet.sym} 500 2740 0 0 {name=NBsip model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: loop inverter and the ck4 predriver, fanout 2.5} 530 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2710 0 1 {name=l289 lab=quadb}
C {lab_pin.sym} 480 2740 0 0 {name=l290 lab=b_s}
C {lab_pin.sym} 520 2770 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 520 2740 0 1 {name=l292 lab=vdd}
C {nfet.sym} 500 2860 0 0 {name=NBsin model=nmos_lvt l=20n nfin=2 m=1}
T {same as its pfet} 530 2870 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2830 0 1 {name=l293 lab=quadb}
C {lab_pin.sym} 480 2860 0 0 {name=l294 lab=b_s}
C {lab_pin.sym} 520 2890 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 520 2860 0 1 {name=l296 lab=vss}
C {pfet.sym} 750 2500 0 0 {name=NBsfp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds s only} 780 2510 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 2470 0 1 {name=l297 lab=b_fs}
C {lab_pin.sym} 730 2500 0 0 {name=l298 lab=quadb}
C {lab_pin.sym} 770 2530 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 770 2500 0 1 {name=l300 lab=vdd}
C {nfet.sym} 750 2620 0 0 {name=NBsfn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: holds s only} 780 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 2590 0 1 {name=l301 lab=b_fs}
C {lab_pin.sym} 730 2620 0 0 {name=l302 lab=quadb}
C {lab_pin.sym} 770 2650 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 770 2620 0 1 {name=l304 lab=vss}
C {nfet.sym} 750 2740 0 0 {name=NBskn model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the slave loop while ck0 low} 780 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 2710 0 1 {name=l305 lab=b_s}
C {lab_pin.sym} 730 2740 0 0 {name=l306 lab=ck0b}
C {lab_pin.sym} 770 2770 0 1 {name=l307 lab=b_fs}
C {lab_pin.sym} 770 2740 0 1 {name=l308 lab=vss}
C {pfet.sym} 750 2860 0 0 {name=NBskp model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: closes the slave loop, high level} 780 2870 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 2830 0 1 {name=l309 lab=b_s}
C {lab_pin.sym} 730 2860 0 0 {name=l310 lab=ck0}
C {lab_pin.sym} 770 2890 0 1 {name=l311 lab=b_fs}
C {lab_pin.sym} 770 2860 0 1 {name=l312 lab=vdd}
T {loop inverter} 1060 2410 0 0 0.2 0.2 {}
C {pfet.sym} 1100 2500 0 0 {name=NI1p model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: the odd inversion of the johnson loop, one gate} 1130 2510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 2470 0 1 {name=l313 lab=quadn}
C {lab_pin.sym} 1080 2500 0 0 {name=l314 lab=quadb}
C {lab_pin.sym} 1120 2530 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1120 2500 0 1 {name=l316 lab=vdd}
C {nfet.sym} 1100 2620 0 0 {name=NI1n model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: light load on quadb} 1130 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 2590 0 1 {name=l317 lab=quadn}
C {lab_pin.sym} 1080 2620 0 0 {name=l318 lab=quadb}
C {lab_pin.sym} 1120 2650 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1120 2620 0 1 {name=l320 lab=vss}
T {ck4 predriver} 1310 2410 0 0 0.2 0.2 {}
C {pfet.sym} 1350 2500 0 0 {name=NI2p model=pmos_lvt l=20n nfin=4 m=1}
T {4 fins: fanout of 4 into the ck4 driver} 1380 2510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1370 2470 0 1 {name=l321 lab=quarterb}
C {lab_pin.sym} 1330 2500 0 0 {name=l322 lab=quadb}
C {lab_pin.sym} 1370 2530 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1370 2500 0 1 {name=l324 lab=vdd}
C {nfet.sym} 1350 2620 0 0 {name=NI2n model=nmos_lvt l=20n nfin=4 m=1}
T {4 fins: fanout of 4 into the ck4 driver} 1380 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 1370 2590 0 1 {name=l325 lab=quarterb}
C {lab_pin.sym} 1330 2620 0 0 {name=l326 lab=quadb}
C {lab_pin.sym} 1370 2650 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1370 2620 0 1 {name=l328 lab=vss}
T {ck4 driver} 1560 2410 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2500 0 0 {name=NI3p model=pmos_lvt l=20n nfin=16 m=1}
T {16 fins: 16 word flop clocks and 120 um in about 15 ps} 1630 2510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2470 0 1 {name=l329 lab=ck4}
C {lab_pin.sym} 1580 2500 0 0 {name=l330 lab=quarterb}
C {lab_pin.sym} 1620 2530 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 1620 2500 0 1 {name=l332 lab=vdd}
C {nfet.sym} 1600 2620 0 0 {name=NI3n model=nmos_lvt l=20n nfin=16 m=1}
T {16 fins: matches the pfet for a centred duty} 1630 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2590 0 1 {name=l333 lab=ck4}
C {lab_pin.sym} 1580 2620 0 0 {name=l334 lab=quarterb}
C {lab_pin.sym} 1620 2650 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1620 2620 0 1 {name=l336 lab=vss}
T {ckdiv driver} 1810 2410 0 0 0.2 0.2 {}
C {pfet.sym} 1850 2500 0 0 {name=NI4p model=pmos_lvt l=20n nfin=6 m=1}
T {6 fins: logic clock input and 60 um} 1880 2510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1870 2470 0 1 {name=l337 lab=ckdiv}
C {lab_pin.sym} 1830 2500 0 0 {name=l338 lab=ck4}
C {lab_pin.sym} 1870 2530 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 1870 2500 0 1 {name=l340 lab=vdd}
C {nfet.sym} 1850 2620 0 0 {name=NI4n model=nmos_lvt l=20n nfin=6 m=1}
T {6 fins: falls just after ck4 rises} 1880 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 1870 2590 0 1 {name=l341 lab=ckdiv}
C {lab_pin.sym} 1830 2620 0 0 {name=l342 lab=ck4}
C {lab_pin.sym} 1870 2650 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1870 2620 0 1 {name=l344 lab=vss}
T {ck2 driver} 1310 1710 0 0 0.2 0.2 {}
C {pfet.sym} 1350 1800 0 0 {name=NI5p model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: ck2 has only a port route to drive} 1380 1810 0 0 0.15 0.15 {}
C {lab_pin.sym} 1370 1770 0 1 {name=l345 lab=ck2}
C {lab_pin.sym} 1330 1800 0 0 {name=l346 lab=half}
C {lab_pin.sym} 1370 1830 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 1370 1800 0 1 {name=l348 lab=vdd}
C {nfet.sym} 1350 1920 0 0 {name=NI5n model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: same as the pfet} 1380 1930 0 0 0.15 0.15 {}
C {lab_pin.sym} 1370 1890 0 1 {name=l349 lab=ck2}
C {lab_pin.sym} 1330 1920 0 0 {name=l350 lab=half}
C {lab_pin.sym} 1370 1950 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1370 1920 0 1 {name=l352 lab=vss}
C {wire.sym} 4800 0 0 0 {name=CW1 um=0}
C {lab_pin.sym} 4800 -30 0 0 {name=l353 lab=s_m}
C {lab_pin.sym} 4800 30 0 0 {name=l354 lab=vss}
T {local net} 4830 40 0 0 0.15 0.15 {}
C {wire.sym} 4950 0 0 0 {name=CW2 um=0}
C {lab_pin.sym} 4950 -30 0 0 {name=l355 lab=s_mb}
C {lab_pin.sym} 4950 30 0 0 {name=l356 lab=vss}
T {local net} 4980 40 0 0 0.15 0.15 {}
C {wire.sym} 5100 0 0 0 {name=CW3 um=0}
C {lab_pin.sym} 5100 -30 0 0 {name=l357 lab=s_fm}
C {lab_pin.sym} 5100 30 0 0 {name=l358 lab=vss}
T {local net} 5130 40 0 0 0.15 0.15 {}
C {wire.sym} 5250 0 0 0 {name=CW4 um=0}
C {lab_pin.sym} 5250 -30 0 0 {name=l359 lab=s_s}
C {lab_pin.sym} 5250 30 0 0 {name=l360 lab=vss}
T {local net} 5280 40 0 0 0.15 0.15 {}
C {wire.sym} 5400 0 0 0 {name=CW5 um=0}
C {lab_pin.sym} 5400 -30 0 0 {name=l361 lab=s_fs}
C {lab_pin.sym} 5400 30 0 0 {name=l362 lab=vss}
T {local net} 5430 40 0 0 0.15 0.15 {}
C {wire.sym} 5550 0 0 0 {name=CW6 um=0}
C {lab_pin.sym} 5550 -30 0 0 {name=l363 lab=t_m}
C {lab_pin.sym} 5550 30 0 0 {name=l364 lab=vss}
T {local net} 5580 40 0 0 0.15 0.15 {}
C {wire.sym} 5700 0 0 0 {name=CW7 um=0}
C {lab_pin.sym} 5700 -30 0 0 {name=l365 lab=t_mb}
C {lab_pin.sym} 5700 30 0 0 {name=l366 lab=vss}
T {local net} 5730 40 0 0 0.15 0.15 {}
C {wire.sym} 5850 0 0 0 {name=CW8 um=0}
C {lab_pin.sym} 5850 -30 0 0 {name=l367 lab=t_fm}
C {lab_pin.sym} 5850 30 0 0 {name=l368 lab=vss}
T {local net} 5880 40 0 0 0.15 0.15 {}
C {wire.sym} 4800 200 0 0 {name=CW9 um=0}
C {lab_pin.sym} 4800 170 0 0 {name=l369 lab=t_s}
C {lab_pin.sym} 4800 230 0 0 {name=l370 lab=vss}
T {local net} 4830 240 0 0 0.15 0.15 {}
C {wire.sym} 4950 200 0 0 {name=CW10 um=0}
C {lab_pin.sym} 4950 170 0 0 {name=l371 lab=t_fs}
C {lab_pin.sym} 4950 230 0 0 {name=l372 lab=vss}
T {local net} 4980 240 0 0 0.15 0.15 {}
C {wire.sym} 5100 200 0 0 {name=CW11 um=0}
C {lab_pin.sym} 5100 170 0 0 {name=l373 lab=a_m}
C {lab_pin.sym} 5100 230 0 0 {name=l374 lab=vss}
T {local net} 5130 240 0 0 0.15 0.15 {}
C {wire.sym} 5250 200 0 0 {name=CW12 um=0}
C {lab_pin.sym} 5250 170 0 0 {name=l375 lab=a_mb}
C {lab_pin.sym} 5250 230 0 0 {name=l376 lab=vss}
T {local net} 5280 240 0 0 0.15 0.15 {}
C {wire.sym} 5400 200 0 0 {name=CW13 um=0}
C {lab_pin.sym} 5400 170 0 0 {name=l377 lab=a_fm}
C {lab_pin.sym} 5400 230 0 0 {name=l378 lab=vss}
T {local net} 5430 240 0 0 0.15 0.15 {}
C {wire.sym} 5550 200 0 0 {name=CW14 um=0}
C {lab_pin.sym} 5550 170 0 0 {name=l379 lab=a_s}
C {lab_pin.sym} 5550 230 0 0 {name=l380 lab=vss}
T {local net} 5580 240 0 0 0.15 0.15 {}
C {wire.sym} 5700 200 0 0 {name=CW15 um=0}
C {lab_pin.sym} 5700 170 0 0 {name=l381 lab=a_fs}
C {lab_pin.sym} 5700 230 0 0 {name=l382 lab=vss}
T {local net} 5730 240 0 0 0.15 0.15 {}
C {wire.sym} 5850 200 0 0 {name=CW16 um=0}
C {lab_pin.sym} 5850 170 0 0 {name=l383 lab=b_m}
C {lab_pin.sym} 5850 230 0 0 {name=l384 lab=vss}
T {local net} 5880 240 0 0 0.15 0.15 {}
C {wire.sym} 4800 400 0 0 {name=CW17 um=0}
C {lab_pin.sym} 4800 370 0 0 {name=l385 lab=b_mb}
C {lab_pin.sym} 4800 430 0 0 {name=l386 lab=vss}
T {local net} 4830 440 0 0 0.15 0.15 {}
C {wire.sym} 4950 400 0 0 {name=CW18 um=0}
C {lab_pin.sym} 4950 370 0 0 {name=l387 lab=b_fm}
C {lab_pin.sym} 4950 430 0 0 {name=l388 lab=vss}
T {local net} 4980 440 0 0 0.15 0.15 {}
C {wire.sym} 5100 400 0 0 {name=CW19 um=0}
C {lab_pin.sym} 5100 370 0 0 {name=l389 lab=b_s}
C {lab_pin.sym} 5100 430 0 0 {name=l390 lab=vss}
T {local net} 5130 440 0 0 0.15 0.15 {}
C {wire.sym} 5250 400 0 0 {name=CW20 um=0}
C {lab_pin.sym} 5250 370 0 0 {name=l391 lab=b_fs}
C {lab_pin.sym} 5250 430 0 0 {name=l392 lab=vss}
T {local net} 5280 440 0 0 0.15 0.15 {}
C {wire.sym} 5400 400 0 0 {name=CW21 um=0}
C {lab_pin.sym} 5400 370 0 0 {name=l393 lab=t_n}
C {lab_pin.sym} 5400 430 0 0 {name=l394 lab=vss}
T {local net} 5430 440 0 0 0.15 0.15 {}
C {wire.sym} 5550 400 0 0 {name=CW22 um=0}
C {lab_pin.sym} 5550 370 0 0 {name=l395 lab=t_d}
C {lab_pin.sym} 5550 430 0 0 {name=l396 lab=vss}
T {local net} 5580 440 0 0 0.15 0.15 {}
C {wire.sym} 5700 400 0 0 {name=CW23 um=0}
C {lab_pin.sym} 5700 370 0 0 {name=l397 lab=a_n}
C {lab_pin.sym} 5700 430 0 0 {name=l398 lab=vss}
T {local net} 5730 440 0 0 0.15 0.15 {}
C {wire.sym} 5850 400 0 0 {name=CW24 um=0}
C {lab_pin.sym} 5850 370 0 0 {name=l399 lab=a_d}
C {lab_pin.sym} 5850 430 0 0 {name=l400 lab=vss}
T {local net} 5880 440 0 0 0.15 0.15 {}
C {wire.sym} 4800 600 0 0 {name=CW25 um=0}
C {lab_pin.sym} 4800 570 0 0 {name=l401 lab=b_d}
C {lab_pin.sym} 4800 630 0 0 {name=l402 lab=vss}
T {local net} 4830 640 0 0 0.15 0.15 {}
C {wire.sym} 4950 600 0 0 {name=CW26 um=10}
C {lab_pin.sym} 4950 570 0 0 {name=l403 lab=ck0}
C {lab_pin.sym} 4950 630 0 0 {name=l404 lab=vss}
T {local clock spur} 4980 640 0 0 0.15 0.15 {}
C {wire.sym} 5100 600 0 0 {name=CW27 um=4}
C {lab_pin.sym} 5100 570 0 0 {name=l405 lab=ck0b}
C {lab_pin.sym} 5100 630 0 0 {name=l406 lab=vss}
T {spans the four flops} 5130 640 0 0 0.15 0.15 {}
C {wire.sym} 5250 600 0 0 {name=CW28 um=0}
C {lab_pin.sym} 5250 570 0 0 {name=l407 lab=ck180}
C {lab_pin.sym} 5250 630 0 0 {name=l408 lab=vss}
T {unused input, pin load only} 5280 640 0 0 0.15 0.15 {}
C {wire.sym} 5400 600 0 0 {name=CW29 um=20}
C {lab_pin.sym} 5400 570 0 0 {name=l409 lab=rstb}
C {lab_pin.sym} 5400 630 0 0 {name=l410 lab=vss}
T {port route} 5430 640 0 0 0.15 0.15 {}
C {wire.sym} 5550 600 0 0 {name=CW30 um=20}
C {lab_pin.sym} 5550 570 0 0 {name=l411 lab=ck2}
C {lab_pin.sym} 5550 630 0 0 {name=l412 lab=vss}
T {port route} 5580 640 0 0 0.15 0.15 {}
C {wire.sym} 5700 600 0 0 {name=CW31 um=120}
C {lab_pin.sym} 5700 570 0 0 {name=l413 lab=ck4}
C {lab_pin.sym} 5700 630 0 0 {name=l414 lab=vss}
T {to both demuxes} 5730 640 0 0 0.15 0.15 {}
C {wire.sym} 5850 600 0 0 {name=CW32 um=60}
C {lab_pin.sym} 5850 570 0 0 {name=l415 lab=ckdiv}
C {lab_pin.sym} 5850 630 0 0 {name=l416 lab=vss}
T {to the logic} 5880 640 0 0 0.15 0.15 {}
C {wire.sym} 4800 800 0 0 {name=CW33 um=4}
C {lab_pin.sym} 4800 770 0 0 {name=l417 lab=rst}
C {lab_pin.sym} 4800 830 0 0 {name=l418 lab=vss}
T {spans the counter} 4830 840 0 0 0.15 0.15 {}
C {wire.sym} 4950 800 0 0 {name=CW34 um=0}
C {lab_pin.sym} 4950 770 0 0 {name=l419 lab=rstbs}
C {lab_pin.sym} 4950 830 0 0 {name=l420 lab=vss}
T {local net} 4980 840 0 0 0.15 0.15 {}
C {wire.sym} 5100 800 0 0 {name=CW35 um=0}
C {lab_pin.sym} 5100 770 0 0 {name=l421 lab=half}
C {lab_pin.sym} 5100 830 0 0 {name=l422 lab=vss}
T {local net} 5130 840 0 0 0.15 0.15 {}
C {wire.sym} 5250 800 0 0 {name=CW36 um=0}
C {lab_pin.sym} 5250 770 0 0 {name=l423 lab=quada}
C {lab_pin.sym} 5250 830 0 0 {name=l424 lab=vss}
T {local net} 5280 840 0 0 0.15 0.15 {}
C {wire.sym} 5400 800 0 0 {name=CW37 um=0}
C {lab_pin.sym} 5400 770 0 0 {name=l425 lab=quadb}
C {lab_pin.sym} 5400 830 0 0 {name=l426 lab=vss}
T {local net} 5430 840 0 0 0.15 0.15 {}
C {wire.sym} 5550 800 0 0 {name=CW38 um=0}
C {lab_pin.sym} 5550 770 0 0 {name=l427 lab=quadn}
C {lab_pin.sym} 5550 830 0 0 {name=l428 lab=vss}
T {local net} 5580 840 0 0 0.15 0.15 {}
C {wire.sym} 5700 800 0 0 {name=CW39 um=0}
C {lab_pin.sym} 5700 770 0 0 {name=l429 lab=quarterb}
C {lab_pin.sym} 5700 830 0 0 {name=l430 lab=vss}
T {local net} 5730 840 0 0 0.15 0.15 {}
T {ck180 is not used, the dividers run on ck0 alone.} 0 5200 0 0 0.2 0.2 {}
T {rstb is sampled by the synchronizer, so the counters leave reset on a ck0 edge. In reset half and quada are cleared and quadb is set, so ck4 stays high.} 0 5250 0 0 0.2 0.2 {}
T {Every flop is a static master-slave flop with clocked feedback, so each node is driven whenever the clock stands still.} 0 5300 0 0 0.2 0.2 {}
