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
T {reset synchronizer, rst = not rstb on ck0} -40 -90 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NSin model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: input stack, latch open while ck0 low} 30 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=s_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rstb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {pfet.sym} 0 120 0 0 {name=NSck1 model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: closes the input latch on ck0 rise} 30 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=s_x}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=ck0}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=s_a}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
C {nfet.sym} 0 240 0 0 {name=NSdn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: pulls x low for d high} 30 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=s_x}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
C {pfet.sym} 250 0 0 0 {name=NSpre model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: precharges y while ck0 low} 280 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 -30 0 1 {name=l13 lab=s_y}
C {lab_pin.sym} 230 0 0 0 {name=l14 lab=ck0}
C {lab_pin.sym} 270 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 270 0 0 1 {name=l16 lab=vdd}
C {nfet.sym} 250 120 0 0 {name=NSev model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: discharges y when x is high} 280 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 90 0 1 {name=l17 lab=s_y}
C {lab_pin.sym} 230 120 0 0 {name=l18 lab=s_x}
C {lab_pin.sym} 270 150 0 1 {name=l19 lab=s_b}
C {lab_pin.sym} 270 120 0 1 {name=l20 lab=vss}
C {nfet.sym} 250 240 0 0 {name=NSck2 model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: evaluate foot} 280 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 210 0 1 {name=l21 lab=s_b}
C {lab_pin.sym} 230 240 0 0 {name=l22 lab=ck0}
C {lab_pin.sym} 270 270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 270 240 0 1 {name=l24 lab=vss}
C {pfet.sym} 500 0 0 0 {name=NSup model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q high, sets the load delay} 530 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=rst}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=s_y}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=vdd}
C {nfet.sym} 500 120 0 0 {name=NSout model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q low} 530 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 90 0 1 {name=l29 lab=rst}
C {lab_pin.sym} 480 120 0 0 {name=l30 lab=s_y}
C {lab_pin.sym} 520 150 0 1 {name=l31 lab=s_c}
C {lab_pin.sym} 520 120 0 1 {name=l32 lab=vss}
C {nfet.sym} 500 240 0 0 {name=NSck3 model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: output latch foot} 530 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 210 0 1 {name=l33 lab=s_c}
C {lab_pin.sym} 480 240 0 0 {name=l34 lab=ck0}
C {lab_pin.sym} 520 270 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 520 240 0 1 {name=l36 lab=vss}
C {wire.sym} 3000 0 0 0 {name=CW1 um=0}
C {lab_pin.sym} 3000 -30 0 0 {name=l37 lab=s_a}
C {lab_pin.sym} 3000 30 0 0 {name=l38 lab=vss}
T {local net} 3030 40 0 0 0.15 0.15 {}
C {wire.sym} 3150 0 0 0 {name=CW2 um=0}
C {lab_pin.sym} 3150 -30 0 0 {name=l39 lab=s_x}
C {lab_pin.sym} 3150 30 0 0 {name=l40 lab=vss}
T {local net} 3180 40 0 0 0.15 0.15 {}
C {wire.sym} 3300 0 0 0 {name=CW3 um=0}
C {lab_pin.sym} 3300 -30 0 0 {name=l41 lab=s_y}
C {lab_pin.sym} 3300 30 0 0 {name=l42 lab=vss}
T {local net} 3330 40 0 0 0.15 0.15 {}
C {wire.sym} 3450 0 0 0 {name=CW4 um=0}
C {lab_pin.sym} 3450 -30 0 0 {name=l43 lab=s_b}
C {lab_pin.sym} 3450 30 0 0 {name=l44 lab=vss}
T {local net} 3480 40 0 0 0.15 0.15 {}
C {wire.sym} 3600 0 0 0 {name=CW5 um=0}
C {lab_pin.sym} 3600 -30 0 0 {name=l45 lab=s_c}
C {lab_pin.sym} 3600 30 0 0 {name=l46 lab=vss}
T {local net} 3630 40 0 0 0.15 0.15 {}
T {toggle flop, half = nor(half, rst)} 760 -90 0 0 0.2 0.2 {}
C {pfet.sym} 800 -120 0 0 {name=NTrs model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: reset opens the pull-up} 830 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -150 0 1 {name=l47 lab=t_r}
C {lab_pin.sym} 780 -120 0 0 {name=l48 lab=rst}
C {lab_pin.sym} 820 -90 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 820 -120 0 1 {name=l50 lab=vdd}
C {pfet.sym} 800 0 0 0 {name=NTin model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: stacked with reset, same size} 830 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 1 {name=l51 lab=t_a}
C {lab_pin.sym} 780 0 0 0 {name=l52 lab=half}
C {lab_pin.sym} 820 30 0 1 {name=l53 lab=t_r}
C {lab_pin.sym} 820 0 0 1 {name=l54 lab=vdd}
C {pfet.sym} 800 120 0 0 {name=NTck1 model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: closes the input latch on ck0 rise} 830 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 90 0 1 {name=l55 lab=t_x}
C {lab_pin.sym} 780 120 0 0 {name=l56 lab=ck0}
C {lab_pin.sym} 820 150 0 1 {name=l57 lab=t_a}
C {lab_pin.sym} 820 120 0 1 {name=l58 lab=vdd}
C {nfet.sym} 800 240 0 0 {name=NTdn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: pulls x low for d high} 830 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 210 0 1 {name=l59 lab=t_x}
C {lab_pin.sym} 780 240 0 0 {name=l60 lab=half}
C {lab_pin.sym} 820 270 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=l62 lab=vss}
C {nfet.sym} 800 360 0 0 {name=NTrn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: reset holds x low, so q resolves low} 830 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 330 0 1 {name=l63 lab=t_x}
C {lab_pin.sym} 780 360 0 0 {name=l64 lab=rst}
C {lab_pin.sym} 820 390 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 820 360 0 1 {name=l66 lab=vss}
C {pfet.sym} 1050 0 0 0 {name=NTpre model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: precharges y while ck0 low} 1080 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1070 -30 0 1 {name=l67 lab=t_y}
C {lab_pin.sym} 1030 0 0 0 {name=l68 lab=ck0}
C {lab_pin.sym} 1070 30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1070 0 0 1 {name=l70 lab=vdd}
C {nfet.sym} 1050 120 0 0 {name=NTev model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: discharges y when x is high} 1080 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1070 90 0 1 {name=l71 lab=t_y}
C {lab_pin.sym} 1030 120 0 0 {name=l72 lab=t_x}
C {lab_pin.sym} 1070 150 0 1 {name=l73 lab=t_b}
C {lab_pin.sym} 1070 120 0 1 {name=l74 lab=vss}
C {nfet.sym} 1050 240 0 0 {name=NTck2 model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: evaluate foot} 1080 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1070 210 0 1 {name=l75 lab=t_b}
C {lab_pin.sym} 1030 240 0 0 {name=l76 lab=ck0}
C {lab_pin.sym} 1070 270 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1070 240 0 1 {name=l78 lab=vss}
C {pfet.sym} 1300 0 0 0 {name=NTup model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q high, sets the load delay} 1330 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l79 lab=half}
C {lab_pin.sym} 1280 0 0 0 {name=l80 lab=t_y}
C {lab_pin.sym} 1320 30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l82 lab=vdd}
C {nfet.sym} 1300 120 0 0 {name=NTout model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q low} 1330 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 90 0 1 {name=l83 lab=half}
C {lab_pin.sym} 1280 120 0 0 {name=l84 lab=t_y}
C {lab_pin.sym} 1320 150 0 1 {name=l85 lab=t_c}
C {lab_pin.sym} 1320 120 0 1 {name=l86 lab=vss}
C {nfet.sym} 1300 240 0 0 {name=NTck3 model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: output latch foot} 1330 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 210 0 1 {name=l87 lab=t_c}
C {lab_pin.sym} 1280 240 0 0 {name=l88 lab=ck0}
C {lab_pin.sym} 1320 270 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1320 240 0 1 {name=l90 lab=vss}
C {wire.sym} 3750 0 0 0 {name=CW6 um=0}
C {lab_pin.sym} 3750 -30 0 0 {name=l91 lab=t_a}
C {lab_pin.sym} 3750 30 0 0 {name=l92 lab=vss}
T {local net} 3780 40 0 0 0.15 0.15 {}
C {wire.sym} 3900 0 0 0 {name=CW7 um=0}
C {lab_pin.sym} 3900 -30 0 0 {name=l93 lab=t_x}
C {lab_pin.sym} 3900 30 0 0 {name=l94 lab=vss}
T {local net} 3930 40 0 0 0.15 0.15 {}
C {wire.sym} 4050 0 0 0 {name=CW8 um=0}
C {lab_pin.sym} 4050 -30 0 0 {name=l95 lab=t_y}
C {lab_pin.sym} 4050 30 0 0 {name=l96 lab=vss}
T {local net} 4080 40 0 0 0.15 0.15 {}
C {wire.sym} 4200 0 0 0 {name=CW9 um=0}
C {lab_pin.sym} 4200 -30 0 0 {name=l97 lab=t_b}
C {lab_pin.sym} 4200 30 0 0 {name=l98 lab=vss}
T {local net} 4230 40 0 0 0.15 0.15 {}
C {wire.sym} 3000 200 0 0 {name=CW10 um=0}
C {lab_pin.sym} 3000 170 0 0 {name=l99 lab=t_c}
C {lab_pin.sym} 3000 230 0 0 {name=l100 lab=vss}
T {local net} 3030 240 0 0 0.15 0.15 {}
C {wire.sym} 3150 200 0 0 {name=CW11 um=0}
C {lab_pin.sym} 3150 170 0 0 {name=l101 lab=t_r}
C {lab_pin.sym} 3150 230 0 0 {name=l102 lab=vss}
T {local net} 3180 240 0 0 0.15 0.15 {}
T {johnson counter, first bit, cleared by rst} -40 610 0 0 0.2 0.2 {}
C {pfet.sym} 0 580 0 0 {name=NArs model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: reset opens the pull-up} 30 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 550 0 1 {name=l103 lab=a_r}
C {lab_pin.sym} -20 580 0 0 {name=l104 lab=rst}
C {lab_pin.sym} 20 610 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l106 lab=vdd}
C {pfet.sym} 0 700 0 0 {name=NAin model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: stacked with reset, same size} 30 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 670 0 1 {name=l107 lab=a_a}
C {lab_pin.sym} -20 700 0 0 {name=l108 lab=quadn}
C {lab_pin.sym} 20 730 0 1 {name=l109 lab=a_r}
C {lab_pin.sym} 20 700 0 1 {name=l110 lab=vdd}
C {pfet.sym} 0 820 0 0 {name=NAck1 model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: closes the input latch on ck0 rise} 30 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 790 0 1 {name=l111 lab=a_x}
C {lab_pin.sym} -20 820 0 0 {name=l112 lab=ck0}
C {lab_pin.sym} 20 850 0 1 {name=l113 lab=a_a}
C {lab_pin.sym} 20 820 0 1 {name=l114 lab=vdd}
C {nfet.sym} 0 940 0 0 {name=NAdn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: pulls x low for d high} 30 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 910 0 1 {name=l115 lab=a_x}
C {lab_pin.sym} -20 940 0 0 {name=l116 lab=quadn}
C {lab_pin.sym} 20 970 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 20 940 0 1 {name=l118 lab=vss}
C {nfet.sym} 0 1060 0 0 {name=NArn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: reset holds x low, so q resolves low} 30 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1030 0 1 {name=l119 lab=a_x}
C {lab_pin.sym} -20 1060 0 0 {name=l120 lab=rst}
C {lab_pin.sym} 20 1090 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l122 lab=vss}
C {pfet.sym} 250 700 0 0 {name=NApre model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: precharges y while ck0 low} 280 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 670 0 1 {name=l123 lab=a_y}
C {lab_pin.sym} 230 700 0 0 {name=l124 lab=ck0}
C {lab_pin.sym} 270 730 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 270 700 0 1 {name=l126 lab=vdd}
C {nfet.sym} 250 820 0 0 {name=NAev model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: discharges y when x is high} 280 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 790 0 1 {name=l127 lab=a_y}
C {lab_pin.sym} 230 820 0 0 {name=l128 lab=a_x}
C {lab_pin.sym} 270 850 0 1 {name=l129 lab=a_b}
C {lab_pin.sym} 270 820 0 1 {name=l130 lab=vss}
C {nfet.sym} 250 940 0 0 {name=NAck2 model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: evaluate foot} 280 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 270 910 0 1 {name=l131 lab=a_b}
C {lab_pin.sym} 230 940 0 0 {name=l132 lab=ck0}
C {lab_pin.sym} 270 970 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 270 940 0 1 {name=l134 lab=vss}
C {pfet.sym} 500 700 0 0 {name=NAup model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q high, sets the load delay} 530 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 670 0 1 {name=l135 lab=quada}
C {lab_pin.sym} 480 700 0 0 {name=l136 lab=a_y}
C {lab_pin.sym} 520 730 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 520 700 0 1 {name=l138 lab=vdd}
C {nfet.sym} 500 820 0 0 {name=NAout model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q low} 530 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 790 0 1 {name=l139 lab=quada}
C {lab_pin.sym} 480 820 0 0 {name=l140 lab=a_y}
C {lab_pin.sym} 520 850 0 1 {name=l141 lab=a_c}
C {lab_pin.sym} 520 820 0 1 {name=l142 lab=vss}
C {nfet.sym} 500 940 0 0 {name=NAck3 model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: output latch foot} 530 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 910 0 1 {name=l143 lab=a_c}
C {lab_pin.sym} 480 940 0 0 {name=l144 lab=ck0}
C {lab_pin.sym} 520 970 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 520 940 0 1 {name=l146 lab=vss}
C {wire.sym} 3300 200 0 0 {name=CW12 um=0}
C {lab_pin.sym} 3300 170 0 0 {name=l147 lab=a_a}
C {lab_pin.sym} 3300 230 0 0 {name=l148 lab=vss}
T {local net} 3330 240 0 0 0.15 0.15 {}
C {wire.sym} 3450 200 0 0 {name=CW13 um=0}
C {lab_pin.sym} 3450 170 0 0 {name=l149 lab=a_x}
C {lab_pin.sym} 3450 230 0 0 {name=l150 lab=vss}
T {local net} 3480 240 0 0 0.15 0.15 {}
C {wire.sym} 3600 200 0 0 {name=CW14 um=0}
C {lab_pin.sym} 3600 170 0 0 {name=l151 lab=a_y}
C {lab_pin.sym} 3600 230 0 0 {name=l152 lab=vss}
T {local net} 3630 240 0 0 0.15 0.15 {}
C {wire.sym} 3750 200 0 0 {name=CW15 um=0}
C {lab_pin.sym} 3750 170 0 0 {name=l153 lab=a_b}
C {lab_pin.sym} 3750 230 0 0 {name=l154 lab=vss}
T {local net} 3780 240 0 0 0.15 0.15 {}
C {wire.sym} 3900 200 0 0 {name=CW16 um=0}
C {lab_pin.sym} 3900 170 0 0 {name=l155 lab=a_c}
C {lab_pin.sym} 3900 230 0 0 {name=l156 lab=vss}
T {local net} 3930 240 0 0 0.15 0.15 {}
C {wire.sym} 4050 200 0 0 {name=CW17 um=0}
C {lab_pin.sym} 4050 170 0 0 {name=l157 lab=a_r}
C {lab_pin.sym} 4050 230 0 0 {name=l158 lab=vss}
T {local net} 4080 240 0 0 0.15 0.15 {}
T {johnson counter, second bit} 760 610 0 0 0.2 0.2 {}
C {pfet.sym} 800 700 0 0 {name=NBin model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: input stack, latch open while ck0 low} 830 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 670 0 1 {name=l159 lab=b_a}
C {lab_pin.sym} 780 700 0 0 {name=l160 lab=quada}
C {lab_pin.sym} 820 730 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 820 700 0 1 {name=l162 lab=vdd}
C {pfet.sym} 800 820 0 0 {name=NBck1 model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: closes the input latch on ck0 rise} 830 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 790 0 1 {name=l163 lab=b_x}
C {lab_pin.sym} 780 820 0 0 {name=l164 lab=ck0}
C {lab_pin.sym} 820 850 0 1 {name=l165 lab=b_a}
C {lab_pin.sym} 820 820 0 1 {name=l166 lab=vdd}
C {nfet.sym} 800 940 0 0 {name=NBdn model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: pulls x low for d high} 830 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 910 0 1 {name=l167 lab=b_x}
C {lab_pin.sym} 780 940 0 0 {name=l168 lab=quada}
C {lab_pin.sym} 820 970 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 820 940 0 1 {name=l170 lab=vss}
C {pfet.sym} 1050 700 0 0 {name=NBpre model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: precharges y while ck0 low} 1080 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1070 670 0 1 {name=l171 lab=b_y}
C {lab_pin.sym} 1030 700 0 0 {name=l172 lab=ck0}
C {lab_pin.sym} 1070 730 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1070 700 0 1 {name=l174 lab=vdd}
C {nfet.sym} 1050 820 0 0 {name=NBev model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: discharges y when x is high} 1080 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1070 790 0 1 {name=l175 lab=b_y}
C {lab_pin.sym} 1030 820 0 0 {name=l176 lab=b_x}
C {lab_pin.sym} 1070 850 0 1 {name=l177 lab=b_b}
C {lab_pin.sym} 1070 820 0 1 {name=l178 lab=vss}
C {nfet.sym} 1050 940 0 0 {name=NBck2 model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: evaluate foot} 1080 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1070 910 0 1 {name=l179 lab=b_b}
C {lab_pin.sym} 1030 940 0 0 {name=l180 lab=ck0}
C {lab_pin.sym} 1070 970 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1070 940 0 1 {name=l182 lab=vss}
C {pfet.sym} 1300 700 0 0 {name=NBup model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q high, sets the load delay} 1330 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 670 0 1 {name=l183 lab=quadb}
C {lab_pin.sym} 1280 700 0 0 {name=l184 lab=b_y}
C {lab_pin.sym} 1320 730 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1320 700 0 1 {name=l186 lab=vdd}
C {nfet.sym} 1300 820 0 0 {name=NBout model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: drives q low} 1330 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 790 0 1 {name=l187 lab=quadb}
C {lab_pin.sym} 1280 820 0 0 {name=l188 lab=b_y}
C {lab_pin.sym} 1320 850 0 1 {name=l189 lab=b_c}
C {lab_pin.sym} 1320 820 0 1 {name=l190 lab=vss}
C {nfet.sym} 1300 940 0 0 {name=NBck3 model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: output latch foot} 1330 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 910 0 1 {name=l191 lab=b_c}
C {lab_pin.sym} 1280 940 0 0 {name=l192 lab=ck0}
C {lab_pin.sym} 1320 970 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1320 940 0 1 {name=l194 lab=vss}
C {wire.sym} 4200 200 0 0 {name=CW18 um=0}
C {lab_pin.sym} 4200 170 0 0 {name=l195 lab=b_a}
C {lab_pin.sym} 4200 230 0 0 {name=l196 lab=vss}
T {local net} 4230 240 0 0 0.15 0.15 {}
C {wire.sym} 3000 400 0 0 {name=CW19 um=0}
C {lab_pin.sym} 3000 370 0 0 {name=l197 lab=b_x}
C {lab_pin.sym} 3000 430 0 0 {name=l198 lab=vss}
T {local net} 3030 440 0 0 0.15 0.15 {}
C {wire.sym} 3150 400 0 0 {name=CW20 um=0}
C {lab_pin.sym} 3150 370 0 0 {name=l199 lab=b_y}
C {lab_pin.sym} 3150 430 0 0 {name=l200 lab=vss}
T {local net} 3180 440 0 0 0.15 0.15 {}
C {wire.sym} 3300 400 0 0 {name=CW21 um=0}
C {lab_pin.sym} 3300 370 0 0 {name=l201 lab=b_b}
C {lab_pin.sym} 3300 430 0 0 {name=l202 lab=vss}
T {local net} 3330 440 0 0 0.15 0.15 {}
C {wire.sym} 3450 400 0 0 {name=CW22 um=0}
C {lab_pin.sym} 3450 370 0 0 {name=l203 lab=b_c}
C {lab_pin.sym} 3450 430 0 0 {name=l204 lab=vss}
T {local net} 3480 440 0 0 0.15 0.15 {}
T {loop inverter} 1560 610 0 0 0.2 0.2 {}
C {pfet.sym} 1600 700 0 0 {name=NI1p model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: the odd inversion of the johnson loop, one flop input} 1630 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 670 0 1 {name=l205 lab=quadn}
C {lab_pin.sym} 1580 700 0 0 {name=l206 lab=quadb}
C {lab_pin.sym} 1620 730 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1620 700 0 1 {name=l208 lab=vdd}
C {nfet.sym} 1600 820 0 0 {name=NI1n model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: light load on quadb} 1630 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 790 0 1 {name=l209 lab=quadn}
C {lab_pin.sym} 1580 820 0 0 {name=l210 lab=quadb}
C {lab_pin.sym} 1620 850 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1620 820 0 1 {name=l212 lab=vss}
T {ck4 predriver} 1810 610 0 0 0.2 0.2 {}
C {pfet.sym} 1850 700 0 0 {name=NI2p model=pmos_lvt l=20n nfin=4 m=1}
T {4 fins: fanout of 4 into the ck4 driver} 1880 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1870 670 0 1 {name=l213 lab=quarterb}
C {lab_pin.sym} 1830 700 0 0 {name=l214 lab=quadb}
C {lab_pin.sym} 1870 730 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1870 700 0 1 {name=l216 lab=vdd}
C {nfet.sym} 1850 820 0 0 {name=NI2n model=nmos_lvt l=20n nfin=4 m=1}
T {4 fins: fanout of 4 into the ck4 driver} 1880 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1870 790 0 1 {name=l217 lab=quarterb}
C {lab_pin.sym} 1830 820 0 0 {name=l218 lab=quadb}
C {lab_pin.sym} 1870 850 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1870 820 0 1 {name=l220 lab=vss}
T {ck4 driver} 2060 610 0 0 0.2 0.2 {}
C {pfet.sym} 2100 700 0 0 {name=NI3p model=pmos_lvt l=20n nfin=16 m=1}
T {16 fins: 16 word flop clocks and 120 um in about 15 ps} 2130 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 670 0 1 {name=l221 lab=ck4}
C {lab_pin.sym} 2080 700 0 0 {name=l222 lab=quarterb}
C {lab_pin.sym} 2120 730 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2120 700 0 1 {name=l224 lab=vdd}
C {nfet.sym} 2100 820 0 0 {name=NI3n model=nmos_lvt l=20n nfin=16 m=1}
T {16 fins: matches the pfet for a centred duty} 2130 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 790 0 1 {name=l225 lab=ck4}
C {lab_pin.sym} 2080 820 0 0 {name=l226 lab=quarterb}
C {lab_pin.sym} 2120 850 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2120 820 0 1 {name=l228 lab=vss}
T {ckdiv driver} 2310 610 0 0 0.2 0.2 {}
C {pfet.sym} 2350 700 0 0 {name=NI4p model=pmos_lvt l=20n nfin=6 m=1}
T {6 fins: logic clock input and 60 um} 2380 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 2370 670 0 1 {name=l229 lab=ckdiv}
C {lab_pin.sym} 2330 700 0 0 {name=l230 lab=ck4}
C {lab_pin.sym} 2370 730 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2370 700 0 1 {name=l232 lab=vdd}
C {nfet.sym} 2350 820 0 0 {name=NI4n model=nmos_lvt l=20n nfin=6 m=1}
T {6 fins: falls just after ck4 rises} 2380 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 2370 790 0 1 {name=l233 lab=ckdiv}
C {lab_pin.sym} 2330 820 0 0 {name=l234 lab=ck4}
C {lab_pin.sym} 2370 850 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2370 820 0 1 {name=l236 lab=vss}
T {ck2 driver} 1560 -90 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=NI5p model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: ck2 has only a port route to drive} 1630 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l237 lab=ck2}
C {lab_pin.sym} 1580 0 0 0 {name=l238 lab=half}
C {lab_pin.sym} 1620 30 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l240 lab=vdd}
C {nfet.sym} 1600 120 0 0 {name=NI5n model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: same as the pfet} 1630 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 90 0 1 {name=l241 lab=ck2}
C {lab_pin.sym} 1580 120 0 0 {name=l242 lab=half}
C {lab_pin.sym} 1620 150 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1620 120 0 1 {name=l244 lab=vss}
C {wire.sym} 3600 400 0 0 {name=CW23 um=10}
C {lab_pin.sym} 3600 370 0 0 {name=l245 lab=ck0}
C {lab_pin.sym} 3600 430 0 0 {name=l246 lab=vss}
T {local clock spur} 3630 440 0 0 0.15 0.15 {}
C {wire.sym} 3750 400 0 0 {name=CW24 um=0}
C {lab_pin.sym} 3750 370 0 0 {name=l247 lab=ck180}
C {lab_pin.sym} 3750 430 0 0 {name=l248 lab=vss}
T {unused input, pin load only} 3780 440 0 0 0.15 0.15 {}
C {wire.sym} 3900 400 0 0 {name=CW25 um=20}
C {lab_pin.sym} 3900 370 0 0 {name=l249 lab=rstb}
C {lab_pin.sym} 3900 430 0 0 {name=l250 lab=vss}
T {port route} 3930 440 0 0 0.15 0.15 {}
C {wire.sym} 4050 400 0 0 {name=CW26 um=20}
C {lab_pin.sym} 4050 370 0 0 {name=l251 lab=ck2}
C {lab_pin.sym} 4050 430 0 0 {name=l252 lab=vss}
T {port route} 4080 440 0 0 0.15 0.15 {}
C {wire.sym} 4200 400 0 0 {name=CW27 um=120}
C {lab_pin.sym} 4200 370 0 0 {name=l253 lab=ck4}
C {lab_pin.sym} 4200 430 0 0 {name=l254 lab=vss}
T {to both demuxes} 4230 440 0 0 0.15 0.15 {}
C {wire.sym} 3000 600 0 0 {name=CW28 um=60}
C {lab_pin.sym} 3000 570 0 0 {name=l255 lab=ckdiv}
C {lab_pin.sym} 3000 630 0 0 {name=l256 lab=vss}
T {to the logic} 3030 640 0 0 0.15 0.15 {}
C {wire.sym} 3150 600 0 0 {name=CW29 um=4}
C {lab_pin.sym} 3150 570 0 0 {name=l257 lab=rst}
C {lab_pin.sym} 3150 630 0 0 {name=l258 lab=vss}
T {spans the counter} 3180 640 0 0 0.15 0.15 {}
C {wire.sym} 3300 600 0 0 {name=CW30 um=0}
C {lab_pin.sym} 3300 570 0 0 {name=l259 lab=half}
C {lab_pin.sym} 3300 630 0 0 {name=l260 lab=vss}
T {local net} 3330 640 0 0 0.15 0.15 {}
C {wire.sym} 3450 600 0 0 {name=CW31 um=0}
C {lab_pin.sym} 3450 570 0 0 {name=l261 lab=quada}
C {lab_pin.sym} 3450 630 0 0 {name=l262 lab=vss}
T {local net} 3480 640 0 0 0.15 0.15 {}
C {wire.sym} 3600 600 0 0 {name=CW32 um=0}
C {lab_pin.sym} 3600 570 0 0 {name=l263 lab=quadb}
C {lab_pin.sym} 3600 630 0 0 {name=l264 lab=vss}
T {local net} 3630 640 0 0 0.15 0.15 {}
C {wire.sym} 3750 600 0 0 {name=CW33 um=0}
C {lab_pin.sym} 3750 570 0 0 {name=l265 lab=quadn}
C {lab_pin.sym} 3750 630 0 0 {name=l266 lab=vss}
T {local net} 3780 640 0 0 0.15 0.15 {}
C {wire.sym} 3900 600 0 0 {name=CW34 um=0}
C {lab_pin.sym} 3900 570 0 0 {name=l267 lab=quarterb}
C {lab_pin.sym} 3900 630 0 0 {name=l268 lab=vss}
T {local net} 3930 640 0 0 0.15 0.15 {}
T {ck180 is not used, the dividers run on ck0 alone.} 0 1500 0 0 0.2 0.2 {}
T {rstb is sampled by the synchronizer, so the counters leave reset on a ck0 edge. In reset half and quada are cleared and quadb is set, so ck4 stays high.} 0 1550 0 0 0.2 0.2 {}
