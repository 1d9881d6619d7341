v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trim5}
C {ipin.sym} -400 40 0 0 {name=p2 lab=trim4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trim3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=thr5}
C {ipin.sym} -400 280 0 0 {name=p8 lab=thr4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=thr3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=thr2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=thr1}
C {ipin.sym} -400 440 0 0 {name=p12 lab=thr0}
C {ipin.sym} -400 480 0 0 {name=p13 lab=thr_neg}
C {opin.sym} -400 520 0 0 {name=p14 lab=refp}
C {opin.sym} -400 560 0 0 {name=p15 lab=refn}
C {ipin.sym} -400 600 0 0 {name=p16 lab=nb}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value=5490.0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=refp}
T {5490 ohm: 1.7 mV per unit fin at 0.11 uA a fin, which the reference pair passes at about 0.9, so 3 mV a threshold step at the slicer input} 40 10 0 0 0.15 0.15 {}
C {res.sym} 300 0 0 0 {name=R2 value=5490.0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=refn}
T {5490 ohm: matches R1} 340 10 0 0 0.15 0.15 {}
C {cap.sym} 150 100 0 0 {name=C1 value=300f m=1}
C {lab_pin.sym} 150 70 0 0 {name=l5 lab=refp}
C {lab_pin.sym} 150 130 0 0 {name=l6 lab=refn}
T {300 fF: three times the 100 fF of the 1830 ohm load against the kickback} 190 110 0 0 0.15 0.15 {}
C {res.sym} 600 0 0 0 {name=R3 value=237 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l901 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l902 lab=top}
T {237 ohm: puts the common mode on the summer output} 640 10 0 0 0.15 0.15 {}
C {nfet.sym} 0 300 0 0 {name=N1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=mirror}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=nb}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=vss}
T {1 fin: 5 uA copy of nb} 50 310 0 0 0.15 0.15 {}
C {pfet.sym} 300 300 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 320 270 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 280 300 0 0 {name=l12 lab=mirror}
C {lab_pin.sym} 320 330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l14 lab=vdd}
T {2 fins: pmos diode at 5 uA} 350 310 0 0 0.15 0.15 {}
C {pfet.sym} 600 300 0 0 {name=N3 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 270 0 1 {name=l15 lab=unit}
C {lab_pin.sym} 580 300 0 0 {name=l16 lab=mirror}
C {lab_pin.sym} 620 330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l18 lab=vdd}
T {2 fins: 4.4 uA into the unit reference} 650 310 0 0 0.15 0.15 {}
C {nfet.sym} 600 500 0 0 {name=N4 model=nmos_lvt l=20n nfin=44 m=1}
C {lab_pin.sym} 620 470 0 1 {name=l19 lab=unit}
C {lab_pin.sym} 580 500 0 0 {name=l20 lab=unitgate}
C {lab_pin.sym} 620 530 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l22 lab=vss}
T {44 fins: unit gate for 0.11 uA a fin, set by measurement} 650 510 0 0 0.15 0.15 {}
C {nfet.sym} 900 300 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 920 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l24 lab=unit}
C {lab_pin.sym} 920 330 0 1 {name=l25 lab=unitgate}
C {lab_pin.sym} 920 300 0 1 {name=l26 lab=vss}
T {4 fins: follower holds the reference drain near the dac drains} 950 310 0 0 0.15 0.15 {}
C {nfet.sym} 900 500 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 470 0 1 {name=l27 lab=unitgate}
C {lab_pin.sym} 880 500 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 920 530 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l30 lab=vss}
T {2 fins: 10 uA keeps the follower pole above the loop crossover} 950 510 0 0 0.15 0.15 {}
C {cap.sym} 1200 300 0 0 {name=C2 value=200f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=unit}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=vss}
T {200 fF: makes node unit the dominant pole of the loop} 1240 310 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=N9 model=pmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 lab=thr_signed}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=thr_neg}
C {lab_pin.sym} 1620 30 0 1 {name=l43 lab=refn}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=vdd}
T {128 fins: sign switch, small drop at 160 uA and VSG 0.45 V} 1650 10 0 0 0.15 0.15 {}
C {pfet.sym} 1900 0 0 0 {name=N10 model=pmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 1920 -30 0 1 {name=l45 lab=thr_signed}
C {lab_pin.sym} 1880 0 0 0 {name=l46 lab=thr_neg_n}
C {lab_pin.sym} 1920 30 0 1 {name=l47 lab=refp}
C {lab_pin.sym} 1920 0 0 1 {name=l48 lab=vdd}
T {128 fins: sign switch, small drop at 160 uA and VSG 0.45 V} 1950 10 0 0 0.15 0.15 {}
C {pfet.sym} 2200 0 0 0 {name=N11 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2220 -30 0 1 {name=l49 lab=thr_neg_n}
C {lab_pin.sym} 2180 0 0 0 {name=l50 lab=thr_neg}
C {lab_pin.sym} 2220 30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2220 0 0 1 {name=l52 lab=vdd}
T {1 fin: static code inverter, no speed needed} 2250 10 0 0 0.15 0.15 {}
C {nfet.sym} 2200 150 0 0 {name=N12 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2220 120 0 1 {name=l53 lab=thr_neg_n}
C {lab_pin.sym} 2180 150 0 0 {name=l54 lab=thr_neg}
C {lab_pin.sym} 2220 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2220 150 0 1 {name=l56 lab=vss}
T {1 fin: static code inverter, no speed needed} 2250 160 0 0 0.15 0.15 {}
C {wire.sym} 2500 0 0 0 {name=CW1 um=2}
C {lab_pin.sym} 2500 -30 0 0 {name=l57 lab=thr_signed}
C {lab_pin.sym} 2500 30 0 0 {name=l58 lab=vss}
C {wire.sym} 2600 0 0 0 {name=CW2 um=0}
C {lab_pin.sym} 2600 -30 0 0 {name=l59 lab=thr_neg_n}
C {lab_pin.sym} 2600 30 0 0 {name=l60 lab=vss}
C {pfet.sym} 1600 400 0 0 {name=N13 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1620 370 0 1 {name=l61 lab=thr0_a}
C {lab_pin.sym} 1580 400 0 0 {name=l62 lab=thr0_n}
C {lab_pin.sym} 1620 430 0 1 {name=l63 lab=thr_signed}
C {lab_pin.sym} 1620 400 0 1 {name=l64 lab=vdd}
T {1 fin: half the cell width keeps its VDS near the reference} 1650 410 0 0 0.15 0.15 {}
C {pfet.sym} 1800 400 0 0 {name=N14 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 370 0 1 {name=l65 lab=thr0_a}
C {lab_pin.sym} 1780 400 0 0 {name=l66 lab=thr0}
C {lab_pin.sym} 1820 430 0 1 {name=l67 lab=refp}
C {lab_pin.sym} 1820 400 0 1 {name=l68 lab=vdd}
T {1 fin: parks half the cell on refp} 1850 410 0 0 0.15 0.15 {}
C {nfet.sym} 1700 600 0 0 {name=N15 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1720 570 0 1 {name=l69 lab=thr0_a}
C {lab_pin.sym} 1680 600 0 0 {name=l70 lab=unitgate}
C {lab_pin.sym} 1720 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=l72 lab=vss}
T {3 fins: half of weight 1} 1750 610 0 0 0.15 0.15 {}
C {wire.sym} 1900 600 0 0 {name=CW3 um=0}
C {lab_pin.sym} 1900 570 0 0 {name=l73 lab=thr0_a}
C {lab_pin.sym} 1900 630 0 0 {name=l74 lab=vss}
C {pfet.sym} 2000 400 0 0 {name=N16 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2020 370 0 1 {name=l75 lab=thr0_b}
C {lab_pin.sym} 1980 400 0 0 {name=l76 lab=thr0_n}
C {lab_pin.sym} 2020 430 0 1 {name=l77 lab=thr_signed}
C {lab_pin.sym} 2020 400 0 1 {name=l78 lab=vdd}
T {1 fin: half the cell width keeps its VDS near the reference} 2050 410 0 0 0.15 0.15 {}
C {pfet.sym} 2200 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2220 370 0 1 {name=l79 lab=thr0_b}
C {lab_pin.sym} 2180 400 0 0 {name=l80 lab=thr0}
C {lab_pin.sym} 2220 430 0 1 {name=l81 lab=refn}
C {lab_pin.sym} 2220 400 0 1 {name=l82 lab=vdd}
T {1 fin: parks half the cell on refn} 2250 410 0 0 0.15 0.15 {}
C {nfet.sym} 2100 600 0 0 {name=N18 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 2120 570 0 1 {name=l83 lab=thr0_b}
C {lab_pin.sym} 2080 600 0 0 {name=l84 lab=unitgate}
C {lab_pin.sym} 2120 630 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l86 lab=vss}
T {3 fins: half of weight 1} 2150 610 0 0 0.15 0.15 {}
C {wire.sym} 2300 600 0 0 {name=CW4 um=0}
C {lab_pin.sym} 2300 570 0 0 {name=l87 lab=thr0_b}
C {lab_pin.sym} 2300 630 0 0 {name=l88 lab=vss}
C {pfet.sym} 2500 400 0 0 {name=N19 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 370 0 1 {name=l89 lab=thr0_n}
C {lab_pin.sym} 2480 400 0 0 {name=l90 lab=thr0}
C {lab_pin.sym} 2520 430 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2520 400 0 1 {name=l92 lab=vdd}
T {1 fin: static code inverter, no speed needed} 2550 410 0 0 0.15 0.15 {}
C {nfet.sym} 2500 550 0 0 {name=N20 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 520 0 1 {name=l93 lab=thr0_n}
C {lab_pin.sym} 2480 550 0 0 {name=l94 lab=thr0}
C {lab_pin.sym} 2520 580 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2520 550 0 1 {name=l96 lab=vss}
T {1 fin: static code inverter, no speed needed} 2550 560 0 0 0.15 0.15 {}
C {wire.sym} 2800 400 0 0 {name=CW5 um=0}
C {lab_pin.sym} 2800 370 0 0 {name=l97 lab=thr0_n}
C {lab_pin.sym} 2800 430 0 0 {name=l98 lab=vss}
C {pfet.sym} 1600 900 0 0 {name=N21 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1620 870 0 1 {name=l99 lab=thr1_a}
C {lab_pin.sym} 1580 900 0 0 {name=l100 lab=thr1_n}
C {lab_pin.sym} 1620 930 0 1 {name=l101 lab=thr_signed}
C {lab_pin.sym} 1620 900 0 1 {name=l102 lab=vdd}
T {3 fins: half the cell width keeps its VDS near the reference} 1650 910 0 0 0.15 0.15 {}
C {pfet.sym} 1800 900 0 0 {name=N22 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1820 870 0 1 {name=l103 lab=thr1_a}
C {lab_pin.sym} 1780 900 0 0 {name=l104 lab=thr1}
C {lab_pin.sym} 1820 930 0 1 {name=l105 lab=refp}
C {lab_pin.sym} 1820 900 0 1 {name=l106 lab=vdd}
T {3 fins: parks half the cell on refp} 1850 910 0 0 0.15 0.15 {}
C {nfet.sym} 1700 1100 0 0 {name=N23 model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 1720 1070 0 1 {name=l107 lab=thr1_a}
C {lab_pin.sym} 1680 1100 0 0 {name=l108 lab=unitgate}
C {lab_pin.sym} 1720 1130 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1720 1100 0 1 {name=l110 lab=vss}
T {6 fins: half of weight 2} 1750 1110 0 0 0.15 0.15 {}
C {wire.sym} 1900 1100 0 0 {name=CW6 um=0}
C {lab_pin.sym} 1900 1070 0 0 {name=l111 lab=thr1_a}
C {lab_pin.sym} 1900 1130 0 0 {name=l112 lab=vss}
C {pfet.sym} 2000 900 0 0 {name=N24 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 2020 870 0 1 {name=l113 lab=thr1_b}
C {lab_pin.sym} 1980 900 0 0 {name=l114 lab=thr1_n}
C {lab_pin.sym} 2020 930 0 1 {name=l115 lab=thr_signed}
C {lab_pin.sym} 2020 900 0 1 {name=l116 lab=vdd}
T {3 fins: half the cell width keeps its VDS near the reference} 2050 910 0 0 0.15 0.15 {}
C {pfet.sym} 2200 900 0 0 {name=N25 model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 2220 870 0 1 {name=l117 lab=thr1_b}
C {lab_pin.sym} 2180 900 0 0 {name=l118 lab=thr1}
C {lab_pin.sym} 2220 930 0 1 {name=l119 lab=refn}
C {lab_pin.sym} 2220 900 0 1 {name=l120 lab=vdd}
T {3 fins: parks half the cell on refn} 2250 910 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1100 0 0 {name=N26 model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 2120 1070 0 1 {name=l121 lab=thr1_b}
C {lab_pin.sym} 2080 1100 0 0 {name=l122 lab=unitgate}
C {lab_pin.sym} 2120 1130 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2120 1100 0 1 {name=l124 lab=vss}
T {6 fins: half of weight 2} 2150 1110 0 0 0.15 0.15 {}
C {wire.sym} 2300 1100 0 0 {name=CW7 um=0}
C {lab_pin.sym} 2300 1070 0 0 {name=l125 lab=thr1_b}
C {lab_pin.sym} 2300 1130 0 0 {name=l126 lab=vss}
C {pfet.sym} 2500 900 0 0 {name=N27 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 870 0 1 {name=l127 lab=thr1_n}
C {lab_pin.sym} 2480 900 0 0 {name=l128 lab=thr1}
C {lab_pin.sym} 2520 930 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2520 900 0 1 {name=l130 lab=vdd}
T {1 fin: static code inverter, no speed needed} 2550 910 0 0 0.15 0.15 {}
C {nfet.sym} 2500 1050 0 0 {name=N28 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 1020 0 1 {name=l131 lab=thr1_n}
C {lab_pin.sym} 2480 1050 0 0 {name=l132 lab=thr1}
C {lab_pin.sym} 2520 1080 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2520 1050 0 1 {name=l134 lab=vss}
T {1 fin: static code inverter, no speed needed} 2550 1060 0 0 0.15 0.15 {}
C {wire.sym} 2800 900 0 0 {name=CW8 um=0}
C {lab_pin.sym} 2800 870 0 0 {name=l135 lab=thr1_n}
C {lab_pin.sym} 2800 930 0 0 {name=l136 lab=vss}
C {pfet.sym} 1600 1400 0 0 {name=N29 model=pmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 1620 1370 0 1 {name=l137 lab=thr2_a}
C {lab_pin.sym} 1580 1400 0 0 {name=l138 lab=thr2_n}
C {lab_pin.sym} 1620 1430 0 1 {name=l139 lab=thr_signed}
C {lab_pin.sym} 1620 1400 0 1 {name=l140 lab=vdd}
T {6 fins: half the cell width keeps its VDS near the reference} 1650 1410 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1400 0 0 {name=N30 model=pmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 1820 1370 0 1 {name=l141 lab=thr2_a}
C {lab_pin.sym} 1780 1400 0 0 {name=l142 lab=thr2}
C {lab_pin.sym} 1820 1430 0 1 {name=l143 lab=refp}
C {lab_pin.sym} 1820 1400 0 1 {name=l144 lab=vdd}
T {6 fins: parks half the cell on refp} 1850 1410 0 0 0.15 0.15 {}
C {nfet.sym} 1700 1600 0 0 {name=N31 model=nmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 1720 1570 0 1 {name=l145 lab=thr2_a}
C {lab_pin.sym} 1680 1600 0 0 {name=l146 lab=unitgate}
C {lab_pin.sym} 1720 1630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1720 1600 0 1 {name=l148 lab=vss}
T {12 fins: half of weight 4} 1750 1610 0 0 0.15 0.15 {}
C {wire.sym} 1900 1600 0 0 {name=CW9 um=0}
C {lab_pin.sym} 1900 1570 0 0 {name=l149 lab=thr2_a}
C {lab_pin.sym} 1900 1630 0 0 {name=l150 lab=vss}
C {pfet.sym} 2000 1400 0 0 {name=N32 model=pmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 2020 1370 0 1 {name=l151 lab=thr2_b}
C {lab_pin.sym} 1980 1400 0 0 {name=l152 lab=thr2_n}
C {lab_pin.sym} 2020 1430 0 1 {name=l153 lab=thr_signed}
C {lab_pin.sym} 2020 1400 0 1 {name=l154 lab=vdd}
T {6 fins: half the cell width keeps its VDS near the reference} 2050 1410 0 0 0.15 0.15 {}
C {pfet.sym} 2200 1400 0 0 {name=N33 model=pmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 2220 1370 0 1 {name=l155 lab=thr2_b}
C {lab_pin.sym} 2180 1400 0 0 {name=l156 lab=thr2}
C {lab_pin.sym} 2220 1430 0 1 {name=l157 lab=refn}
C {lab_pin.sym} 2220 1400 0 1 {name=l158 lab=vdd}
T {6 fins: parks half the cell on refn} 2250 1410 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1600 0 0 {name=N34 model=nmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 2120 1570 0 1 {name=l159 lab=thr2_b}
C {lab_pin.sym} 2080 1600 0 0 {name=l160 lab=unitgate}
C {lab_pin.sym} 2120 1630 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2120 1600 0 1 {name=l162 lab=vss}
T {12 fins: half of weight 4} 2150 1610 0 0 0.15 0.15 {}
C {wire.sym} 2300 1600 0 0 {name=CW10 um=0}
C {lab_pin.sym} 2300 1570 0 0 {name=l163 lab=thr2_b}
C {lab_pin.sym} 2300 1630 0 0 {name=l164 lab=vss}
C {pfet.sym} 2500 1400 0 0 {name=N35 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 1370 0 1 {name=l165 lab=thr2_n}
C {lab_pin.sym} 2480 1400 0 0 {name=l166 lab=thr2}
C {lab_pin.sym} 2520 1430 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2520 1400 0 1 {name=l168 lab=vdd}
T {1 fin: static code inverter, no speed needed} 2550 1410 0 0 0.15 0.15 {}
C {nfet.sym} 2500 1550 0 0 {name=N36 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 1520 0 1 {name=l169 lab=thr2_n}
C {lab_pin.sym} 2480 1550 0 0 {name=l170 lab=thr2}
C {lab_pin.sym} 2520 1580 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2520 1550 0 1 {name=l172 lab=vss}
T {1 fin: static code inverter, no speed needed} 2550 1560 0 0 0.15 0.15 {}
C {wire.sym} 2800 1400 0 0 {name=CW11 um=0}
C {lab_pin.sym} 2800 1370 0 0 {name=l173 lab=thr2_n}
C {lab_pin.sym} 2800 1430 0 0 {name=l174 lab=vss}
C {pfet.sym} 1600 1900 0 0 {name=N37 model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 1620 1870 0 1 {name=l175 lab=thr3_a}
C {lab_pin.sym} 1580 1900 0 0 {name=l176 lab=thr3_n}
C {lab_pin.sym} 1620 1930 0 1 {name=l177 lab=thr_signed}
C {lab_pin.sym} 1620 1900 0 1 {name=l178 lab=vdd}
T {12 fins: half the cell width keeps its VDS near the reference} 1650 1910 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1900 0 0 {name=N38 model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 1820 1870 0 1 {name=l179 lab=thr3_a}
C {lab_pin.sym} 1780 1900 0 0 {name=l180 lab=thr3}
C {lab_pin.sym} 1820 1930 0 1 {name=l181 lab=refp}
C {lab_pin.sym} 1820 1900 0 1 {name=l182 lab=vdd}
T {12 fins: parks half the cell on refp} 1850 1910 0 0 0.15 0.15 {}
C {nfet.sym} 1700 2100 0 0 {name=N39 model=nmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 1720 2070 0 1 {name=l183 lab=thr3_a}
C {lab_pin.sym} 1680 2100 0 0 {name=l184 lab=unitgate}
C {lab_pin.sym} 1720 2130 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1720 2100 0 1 {name=l186 lab=vss}
T {24 fins: half of weight 8} 1750 2110 0 0 0.15 0.15 {}
C {wire.sym} 1900 2100 0 0 {name=CW12 um=0}
C {lab_pin.sym} 1900 2070 0 0 {name=l187 lab=thr3_a}
C {lab_pin.sym} 1900 2130 0 0 {name=l188 lab=vss}
C {pfet.sym} 2000 1900 0 0 {name=N40 model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 2020 1870 0 1 {name=l189 lab=thr3_b}
C {lab_pin.sym} 1980 1900 0 0 {name=l190 lab=thr3_n}
C {lab_pin.sym} 2020 1930 0 1 {name=l191 lab=thr_signed}
C {lab_pin.sym} 2020 1900 0 1 {name=l192 lab=vdd}
T {12 fins: half the cell width keeps its VDS near the reference} 2050 1910 0 0 0.15 0.15 {}
C {pfet.sym} 2200 1900 0 0 {name=N41 model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 2220 1870 0 1 {name=l193 lab=thr3_b}
C {lab_pin.sym} 2180 1900 0 0 {name=l194 lab=thr3}
C {lab_pin.sym} 2220 1930 0 1 {name=l195 lab=refn}
C {lab_pin.sym} 2220 1900 0 1 {name=l196 lab=vdd}
T {12 fins: parks half the cell on refn} 2250 1910 0 0 0.15 0.15 {}
C {nfet.sym} 2100 2100 0 0 {name=N42 model=nmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 2120 2070 0 1 {name=l197 lab=thr3_b}
C {lab_pin.sym} 2080 2100 0 0 {name=l198 lab=unitgate}
C {lab_pin.sym} 2120 2130 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2120 2100 0 1 {name=l200 lab=vss}
T {24 fins: half of weight 8} 2150 2110 0 0 0.15 0.15 {}
C {wire.sym} 2300 2100 0 0 {name=CW13 um=0}
C {lab_pin.sym} 2300 2070 0 0 {name=l201 lab=thr3_b}
C {lab_pin.sym} 2300 2130 0 0 {name=l202 lab=vss}
C {pfet.sym} 2500 1900 0 0 {name=N43 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 1870 0 1 {name=l203 lab=thr3_n}
C {lab_pin.sym} 2480 1900 0 0 {name=l204 lab=thr3}
C {lab_pin.sym} 2520 1930 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2520 1900 0 1 {name=l206 lab=vdd}
T {1 fin: static code inverter, no speed needed} 2550 1910 0 0 0.15 0.15 {}
C {nfet.sym} 2500 2050 0 0 {name=N44 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 2020 0 1 {name=l207 lab=thr3_n}
C {lab_pin.sym} 2480 2050 0 0 {name=l208 lab=thr3}
C {lab_pin.sym} 2520 2080 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2520 2050 0 1 {name=l210 lab=vss}
T {1 fin: static code inverter, no speed needed} 2550 2060 0 0 0.15 0.15 {}
C {wire.sym} 2800 1900 0 0 {name=CW14 um=0}
C {lab_pin.sym} 2800 1870 0 0 {name=l211 lab=thr3_n}
C {lab_pin.sym} 2800 1930 0 0 {name=l212 lab=vss}
C {pfet.sym} 1600 2400 0 0 {name=N45 model=pmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 1620 2370 0 1 {name=l213 lab=thr4_a}
C {lab_pin.sym} 1580 2400 0 0 {name=l214 lab=thr4_n}
C {lab_pin.sym} 1620 2430 0 1 {name=l215 lab=thr_signed}
C {lab_pin.sym} 1620 2400 0 1 {name=l216 lab=vdd}
T {24 fins: half the cell width keeps its VDS near the reference} 1650 2410 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2400 0 0 {name=N46 model=pmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 1820 2370 0 1 {name=l217 lab=thr4_a}
C {lab_pin.sym} 1780 2400 0 0 {name=l218 lab=thr4}
C {lab_pin.sym} 1820 2430 0 1 {name=l219 lab=refp}
C {lab_pin.sym} 1820 2400 0 1 {name=l220 lab=vdd}
T {24 fins: parks half the cell on refp} 1850 2410 0 0 0.15 0.15 {}
C {nfet.sym} 1700 2600 0 0 {name=N47 model=nmos_lvt l=20n nfin=48 m=1}
C {lab_pin.sym} 1720 2570 0 1 {name=l221 lab=thr4_a}
C {lab_pin.sym} 1680 2600 0 0 {name=l222 lab=unitgate}
C {lab_pin.sym} 1720 2630 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1720 2600 0 1 {name=l224 lab=vss}
T {48 fins: half of weight 16} 1750 2610 0 0 0.15 0.15 {}
C {wire.sym} 1900 2600 0 0 {name=CW15 um=0}
C {lab_pin.sym} 1900 2570 0 0 {name=l225 lab=thr4_a}
C {lab_pin.sym} 1900 2630 0 0 {name=l226 lab=vss}
C {pfet.sym} 2000 2400 0 0 {name=N48 model=pmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 2020 2370 0 1 {name=l227 lab=thr4_b}
C {lab_pin.sym} 1980 2400 0 0 {name=l228 lab=thr4_n}
C {lab_pin.sym} 2020 2430 0 1 {name=l229 lab=thr_signed}
C {lab_pin.sym} 2020 2400 0 1 {name=l230 lab=vdd}
T {24 fins: half the cell width keeps its VDS near the reference} 2050 2410 0 0 0.15 0.15 {}
C {pfet.sym} 2200 2400 0 0 {name=N49 model=pmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 2220 2370 0 1 {name=l231 lab=thr4_b}
C {lab_pin.sym} 2180 2400 0 0 {name=l232 lab=thr4}
C {lab_pin.sym} 2220 2430 0 1 {name=l233 lab=refn}
C {lab_pin.sym} 2220 2400 0 1 {name=l234 lab=vdd}
T {24 fins: parks half the cell on refn} 2250 2410 0 0 0.15 0.15 {}
C {nfet.sym} 2100 2600 0 0 {name=N50 model=nmos_lvt l=20n nfin=48 m=1}
C {lab_pin.sym} 2120 2570 0 1 {name=l235 lab=thr4_b}
C {lab_pin.sym} 2080 2600 0 0 {name=l236 lab=unitgate}
C {lab_pin.sym} 2120 2630 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 2120 2600 0 1 {name=l238 lab=vss}
T {48 fins: half of weight 16} 2150 2610 0 0 0.15 0.15 {}
C {wire.sym} 2300 2600 0 0 {name=CW16 um=0}
C {lab_pin.sym} 2300 2570 0 0 {name=l239 lab=thr4_b}
C {lab_pin.sym} 2300 2630 0 0 {name=l240 lab=vss}
C {pfet.sym} 2500 2400 0 0 {name=N51 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 2370 0 1 {name=l241 lab=thr4_n}
C {lab_pin.sym} 2480 2400 0 0 {name=l242 lab=thr4}
C {lab_pin.sym} 2520 2430 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2520 2400 0 1 {name=l244 lab=vdd}
T {1 fin: static code inverter, no speed needed} 2550 2410 0 0 0.15 0.15 {}
C {nfet.sym} 2500 2550 0 0 {name=N52 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 2520 0 1 {name=l245 lab=thr4_n}
C {lab_pin.sym} 2480 2550 0 0 {name=l246 lab=thr4}
C {lab_pin.sym} 2520 2580 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2520 2550 0 1 {name=l248 lab=vss}
T {1 fin: static code inverter, no speed needed} 2550 2560 0 0 0.15 0.15 {}
C {wire.sym} 2800 2400 0 0 {name=CW17 um=0}
C {lab_pin.sym} 2800 2370 0 0 {name=l249 lab=thr4_n}
C {lab_pin.sym} 2800 2430 0 0 {name=l250 lab=vss}
C {pfet.sym} 1600 2900 0 0 {name=N53 model=pmos_lvt l=20n nfin=48 m=1}
C {lab_pin.sym} 1620 2870 0 1 {name=l251 lab=thr5_a}
C {lab_pin.sym} 1580 2900 0 0 {name=l252 lab=thr5_n}
C {lab_pin.sym} 1620 2930 0 1 {name=l253 lab=thr_signed}
C {lab_pin.sym} 1620 2900 0 1 {name=l254 lab=vdd}
T {48 fins: half the cell width keeps its VDS near the reference} 1650 2910 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2900 0 0 {name=N54 model=pmos_lvt l=20n nfin=48 m=1}
C {lab_pin.sym} 1820 2870 0 1 {name=l255 lab=thr5_a}
C {lab_pin.sym} 1780 2900 0 0 {name=l256 lab=thr5}
C {lab_pin.sym} 1820 2930 0 1 {name=l257 lab=refp}
C {lab_pin.sym} 1820 2900 0 1 {name=l258 lab=vdd}
T {48 fins: parks half the cell on refp} 1850 2910 0 0 0.15 0.15 {}
C {nfet.sym} 1700 3100 0 0 {name=N55 model=nmos_lvt l=20n nfin=96 m=1}
C {lab_pin.sym} 1720 3070 0 1 {name=l259 lab=thr5_a}
C {lab_pin.sym} 1680 3100 0 0 {name=l260 lab=unitgate}
C {lab_pin.sym} 1720 3130 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 1720 3100 0 1 {name=l262 lab=vss}
T {96 fins: half of weight 32} 1750 3110 0 0 0.15 0.15 {}
C {wire.sym} 1900 3100 0 0 {name=CW18 um=0}
C {lab_pin.sym} 1900 3070 0 0 {name=l263 lab=thr5_a}
C {lab_pin.sym} 1900 3130 0 0 {name=l264 lab=vss}
C {pfet.sym} 2000 2900 0 0 {name=N56 model=pmos_lvt l=20n nfin=48 m=1}
C {lab_pin.sym} 2020 2870 0 1 {name=l265 lab=thr5_b}
C {lab_pin.sym} 1980 2900 0 0 {name=l266 lab=thr5_n}
C {lab_pin.sym} 2020 2930 0 1 {name=l267 lab=thr_signed}
C {lab_pin.sym} 2020 2900 0 1 {name=l268 lab=vdd}
T {48 fins: half the cell width keeps its VDS near the reference} 2050 2910 0 0 0.15 0.15 {}
C {pfet.sym} 2200 2900 0 0 {name=N57 model=pmos_lvt l=20n nfin=48 m=1}
C {lab_pin.sym} 2220 2870 0 1 {name=l269 lab=thr5_b}
C {lab_pin.sym} 2180 2900 0 0 {name=l270 lab=thr5}
C {lab_pin.sym} 2220 2930 0 1 {name=l271 lab=refn}
C {lab_pin.sym} 2220 2900 0 1 {name=l272 lab=vdd}
T {48 fins: parks half the cell on refn} 2250 2910 0 0 0.15 0.15 {}
C {nfet.sym} 2100 3100 0 0 {name=N58 model=nmos_lvt l=20n nfin=96 m=1}
C {lab_pin.sym} 2120 3070 0 1 {name=l273 lab=thr5_b}
C {lab_pin.sym} 2080 3100 0 0 {name=l274 lab=unitgate}
C {lab_pin.sym} 2120 3130 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2120 3100 0 1 {name=l276 lab=vss}
T {96 fins: half of weight 32} 2150 3110 0 0 0.15 0.15 {}
C {wire.sym} 2300 3100 0 0 {name=CW19 um=0}
C {lab_pin.sym} 2300 3070 0 0 {name=l277 lab=thr5_b}
C {lab_pin.sym} 2300 3130 0 0 {name=l278 lab=vss}
C {pfet.sym} 2500 2900 0 0 {name=N59 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 2870 0 1 {name=l279 lab=thr5_n}
C {lab_pin.sym} 2480 2900 0 0 {name=l280 lab=thr5}
C {lab_pin.sym} 2520 2930 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 2520 2900 0 1 {name=l282 lab=vdd}
T {1 fin: static code inverter, no speed needed} 2550 2910 0 0 0.15 0.15 {}
C {nfet.sym} 2500 3050 0 0 {name=N60 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2520 3020 0 1 {name=l283 lab=thr5_n}
C {lab_pin.sym} 2480 3050 0 0 {name=l284 lab=thr5}
C {lab_pin.sym} 2520 3080 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 2520 3050 0 1 {name=l286 lab=vss}
T {1 fin: static code inverter, no speed needed} 2550 3060 0 0 0.15 0.15 {}
C {wire.sym} 2800 2900 0 0 {name=CW20 um=0}
C {lab_pin.sym} 2800 2870 0 0 {name=l287 lab=thr5_n}
C {lab_pin.sym} 2800 2930 0 0 {name=l288 lab=vss}
C {pfet.sym} 3200 0 0 0 {name=N61 model=pmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 3220 -30 0 1 {name=l289 lab=trim_signed}
C {lab_pin.sym} 3180 0 0 0 {name=l290 lab=trim5}
C {lab_pin.sym} 3220 30 0 1 {name=l291 lab=refn}
C {lab_pin.sym} 3220 0 0 1 {name=l292 lab=vdd}
T {128 fins: sign switch, small drop at 160 uA and VSG 0.45 V} 3250 10 0 0 0.15 0.15 {}
C {pfet.sym} 3500 0 0 0 {name=N62 model=pmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 3520 -30 0 1 {name=l293 lab=trim_signed}
C {lab_pin.sym} 3480 0 0 0 {name=l294 lab=trim5_n}
C {lab_pin.sym} 3520 30 0 1 {name=l295 lab=refp}
C {lab_pin.sym} 3520 0 0 1 {name=l296 lab=vdd}
T {128 fins: sign switch, small drop at 160 uA and VSG 0.45 V} 3550 10 0 0 0.15 0.15 {}
C {pfet.sym} 3800 0 0 0 {name=N63 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3820 -30 0 1 {name=l297 lab=trim5_n}
C {lab_pin.sym} 3780 0 0 0 {name=l298 lab=trim5}
C {lab_pin.sym} 3820 30 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 3820 0 0 1 {name=l300 lab=vdd}
T {1 fin: static code inverter, no speed needed} 3850 10 0 0 0.15 0.15 {}
C {nfet.sym} 3800 150 0 0 {name=N64 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3820 120 0 1 {name=l301 lab=trim5_n}
C {lab_pin.sym} 3780 150 0 0 {name=l302 lab=trim5}
C {lab_pin.sym} 3820 180 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 3820 150 0 1 {name=l304 lab=vss}
T {1 fin: static code inverter, no speed needed} 3850 160 0 0 0.15 0.15 {}
C {wire.sym} 4100 0 0 0 {name=CW21 um=2}
C {lab_pin.sym} 4100 -30 0 0 {name=l305 lab=trim_signed}
C {lab_pin.sym} 4100 30 0 0 {name=l306 lab=vss}
C {wire.sym} 4200 0 0 0 {name=CW22 um=0}
C {lab_pin.sym} 4200 -30 0 0 {name=l307 lab=trim5_n}
C {lab_pin.sym} 4200 30 0 0 {name=l308 lab=vss}
C {pfet.sym} 3200 400 0 0 {name=N65 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3220 370 0 1 {name=l309 lab=trim0_a}
C {lab_pin.sym} 3180 400 0 0 {name=l310 lab=trim0_n}
C {lab_pin.sym} 3220 430 0 1 {name=l311 lab=trim_signed}
C {lab_pin.sym} 3220 400 0 1 {name=l312 lab=vdd}
T {1 fin: half the cell width keeps its VDS near the reference} 3250 410 0 0 0.15 0.15 {}
C {pfet.sym} 3400 400 0 0 {name=N66 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3420 370 0 1 {name=l313 lab=trim0_a}
C {lab_pin.sym} 3380 400 0 0 {name=l314 lab=trim0}
C {lab_pin.sym} 3420 430 0 1 {name=l315 lab=refp}
C {lab_pin.sym} 3420 400 0 1 {name=l316 lab=vdd}
T {1 fin: parks half the cell on refp} 3450 410 0 0 0.15 0.15 {}
C {nfet.sym} 3300 600 0 0 {name=N67 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3320 570 0 1 {name=l317 lab=trim0_a}
C {lab_pin.sym} 3280 600 0 0 {name=l318 lab=unitgate}
C {lab_pin.sym} 3320 630 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 3320 600 0 1 {name=l320 lab=vss}
T {2 fins: half of weight 1, about 2 mV a trim step at the slicer input so 31 steps cover the pair mismatch} 3350 610 0 0 0.15 0.15 {}
C {wire.sym} 3500 600 0 0 {name=CW23 um=0}
C {lab_pin.sym} 3500 570 0 0 {name=l321 lab=trim0_a}
C {lab_pin.sym} 3500 630 0 0 {name=l322 lab=vss}
C {pfet.sym} 3600 400 0 0 {name=N68 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 370 0 1 {name=l323 lab=trim0_b}
C {lab_pin.sym} 3580 400 0 0 {name=l324 lab=trim0_n}
C {lab_pin.sym} 3620 430 0 1 {name=l325 lab=trim_signed}
C {lab_pin.sym} 3620 400 0 1 {name=l326 lab=vdd}
T {1 fin: half the cell width keeps its VDS near the reference} 3650 410 0 0 0.15 0.15 {}
C {pfet.sym} 3800 400 0 0 {name=N69 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3820 370 0 1 {name=l327 lab=trim0_b}
C {lab_pin.sym} 3780 400 0 0 {name=l328 lab=trim0}
C {lab_pin.sym} 3820 430 0 1 {name=l329 lab=refn}
C {lab_pin.sym} 3820 400 0 1 {name=l330 lab=vdd}
T {1 fin: parks half the cell on refn} 3850 410 0 0 0.15 0.15 {}
C {nfet.sym} 3700 600 0 0 {name=N70 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3720 570 0 1 {name=l331 lab=trim0_b}
C {lab_pin.sym} 3680 600 0 0 {name=l332 lab=unitgate}
C {lab_pin.sym} 3720 630 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 3720 600 0 1 {name=l334 lab=vss}
T {2 fins: half of weight 1} 3750 610 0 0 0.15 0.15 {}
C {wire.sym} 3900 600 0 0 {name=CW24 um=0}
C {lab_pin.sym} 3900 570 0 0 {name=l335 lab=trim0_b}
C {lab_pin.sym} 3900 630 0 0 {name=l336 lab=vss}
C {pfet.sym} 4100 400 0 0 {name=N71 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 370 0 1 {name=l337 lab=trim0_n}
C {lab_pin.sym} 4080 400 0 0 {name=l338 lab=trim0}
C {lab_pin.sym} 4120 430 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 4120 400 0 1 {name=l340 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4150 410 0 0 0.15 0.15 {}
C {nfet.sym} 4100 550 0 0 {name=N72 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 520 0 1 {name=l341 lab=trim0_n}
C {lab_pin.sym} 4080 550 0 0 {name=l342 lab=trim0}
C {lab_pin.sym} 4120 580 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 4120 550 0 1 {name=l344 lab=vss}
T {1 fin: static code inverter, no speed needed} 4150 560 0 0 0.15 0.15 {}
C {wire.sym} 4400 400 0 0 {name=CW25 um=0}
C {lab_pin.sym} 4400 370 0 0 {name=l345 lab=trim0_n}
C {lab_pin.sym} 4400 430 0 0 {name=l346 lab=vss}
C {pfet.sym} 3200 900 0 0 {name=N73 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3220 870 0 1 {name=l347 lab=trim1_a}
C {lab_pin.sym} 3180 900 0 0 {name=l348 lab=trim1_n}
C {lab_pin.sym} 3220 930 0 1 {name=l349 lab=trim_signed}
C {lab_pin.sym} 3220 900 0 1 {name=l350 lab=vdd}
T {2 fins: half the cell width keeps its VDS near the reference} 3250 910 0 0 0.15 0.15 {}
C {pfet.sym} 3400 900 0 0 {name=N74 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3420 870 0 1 {name=l351 lab=trim1_a}
C {lab_pin.sym} 3380 900 0 0 {name=l352 lab=trim1}
C {lab_pin.sym} 3420 930 0 1 {name=l353 lab=refp}
C {lab_pin.sym} 3420 900 0 1 {name=l354 lab=vdd}
T {2 fins: parks half the cell on refp} 3450 910 0 0 0.15 0.15 {}
C {nfet.sym} 3300 1100 0 0 {name=N75 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3320 1070 0 1 {name=l355 lab=trim1_a}
C {lab_pin.sym} 3280 1100 0 0 {name=l356 lab=unitgate}
C {lab_pin.sym} 3320 1130 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 3320 1100 0 1 {name=l358 lab=vss}
T {4 fins: half of weight 2} 3350 1110 0 0 0.15 0.15 {}
C {wire.sym} 3500 1100 0 0 {name=CW26 um=0}
C {lab_pin.sym} 3500 1070 0 0 {name=l359 lab=trim1_a}
C {lab_pin.sym} 3500 1130 0 0 {name=l360 lab=vss}
C {pfet.sym} 3600 900 0 0 {name=N76 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3620 870 0 1 {name=l361 lab=trim1_b}
C {lab_pin.sym} 3580 900 0 0 {name=l362 lab=trim1_n}
C {lab_pin.sym} 3620 930 0 1 {name=l363 lab=trim_signed}
C {lab_pin.sym} 3620 900 0 1 {name=l364 lab=vdd}
T {2 fins: half the cell width keeps its VDS near the reference} 3650 910 0 0 0.15 0.15 {}
C {pfet.sym} 3800 900 0 0 {name=N77 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3820 870 0 1 {name=l365 lab=trim1_b}
C {lab_pin.sym} 3780 900 0 0 {name=l366 lab=trim1}
C {lab_pin.sym} 3820 930 0 1 {name=l367 lab=refn}
C {lab_pin.sym} 3820 900 0 1 {name=l368 lab=vdd}
T {2 fins: parks half the cell on refn} 3850 910 0 0 0.15 0.15 {}
C {nfet.sym} 3700 1100 0 0 {name=N78 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3720 1070 0 1 {name=l369 lab=trim1_b}
C {lab_pin.sym} 3680 1100 0 0 {name=l370 lab=unitgate}
C {lab_pin.sym} 3720 1130 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 3720 1100 0 1 {name=l372 lab=vss}
T {4 fins: half of weight 2} 3750 1110 0 0 0.15 0.15 {}
C {wire.sym} 3900 1100 0 0 {name=CW27 um=0}
C {lab_pin.sym} 3900 1070 0 0 {name=l373 lab=trim1_b}
C {lab_pin.sym} 3900 1130 0 0 {name=l374 lab=vss}
C {pfet.sym} 4100 900 0 0 {name=N79 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 870 0 1 {name=l375 lab=trim1_n}
C {lab_pin.sym} 4080 900 0 0 {name=l376 lab=trim1}
C {lab_pin.sym} 4120 930 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 4120 900 0 1 {name=l378 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4150 910 0 0 0.15 0.15 {}
C {nfet.sym} 4100 1050 0 0 {name=N80 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 1020 0 1 {name=l379 lab=trim1_n}
C {lab_pin.sym} 4080 1050 0 0 {name=l380 lab=trim1}
C {lab_pin.sym} 4120 1080 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 4120 1050 0 1 {name=l382 lab=vss}
T {1 fin: static code inverter, no speed needed} 4150 1060 0 0 0.15 0.15 {}
C {wire.sym} 4400 900 0 0 {name=CW28 um=0}
C {lab_pin.sym} 4400 870 0 0 {name=l383 lab=trim1_n}
C {lab_pin.sym} 4400 930 0 0 {name=l384 lab=vss}
C {pfet.sym} 3200 1400 0 0 {name=N81 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3220 1370 0 1 {name=l385 lab=trim2_a}
C {lab_pin.sym} 3180 1400 0 0 {name=l386 lab=trim2_n}
C {lab_pin.sym} 3220 1430 0 1 {name=l387 lab=trim_signed}
C {lab_pin.sym} 3220 1400 0 1 {name=l388 lab=vdd}
T {4 fins: half the cell width keeps its VDS near the reference} 3250 1410 0 0 0.15 0.15 {}
C {pfet.sym} 3400 1400 0 0 {name=N82 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3420 1370 0 1 {name=l389 lab=trim2_a}
C {lab_pin.sym} 3380 1400 0 0 {name=l390 lab=trim2}
C {lab_pin.sym} 3420 1430 0 1 {name=l391 lab=refp}
C {lab_pin.sym} 3420 1400 0 1 {name=l392 lab=vdd}
T {4 fins: parks half the cell on refp} 3450 1410 0 0 0.15 0.15 {}
C {nfet.sym} 3300 1600 0 0 {name=N83 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3320 1570 0 1 {name=l393 lab=trim2_a}
C {lab_pin.sym} 3280 1600 0 0 {name=l394 lab=unitgate}
C {lab_pin.sym} 3320 1630 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 3320 1600 0 1 {name=l396 lab=vss}
T {8 fins: half of weight 4} 3350 1610 0 0 0.15 0.15 {}
C {wire.sym} 3500 1600 0 0 {name=CW29 um=0}
C {lab_pin.sym} 3500 1570 0 0 {name=l397 lab=trim2_a}
C {lab_pin.sym} 3500 1630 0 0 {name=l398 lab=vss}
C {pfet.sym} 3600 1400 0 0 {name=N84 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3620 1370 0 1 {name=l399 lab=trim2_b}
C {lab_pin.sym} 3580 1400 0 0 {name=l400 lab=trim2_n}
C {lab_pin.sym} 3620 1430 0 1 {name=l401 lab=trim_signed}
C {lab_pin.sym} 3620 1400 0 1 {name=l402 lab=vdd}
T {4 fins: half the cell width keeps its VDS near the reference} 3650 1410 0 0 0.15 0.15 {}
C {pfet.sym} 3800 1400 0 0 {name=N85 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3820 1370 0 1 {name=l403 lab=trim2_b}
C {lab_pin.sym} 3780 1400 0 0 {name=l404 lab=trim2}
C {lab_pin.sym} 3820 1430 0 1 {name=l405 lab=refn}
C {lab_pin.sym} 3820 1400 0 1 {name=l406 lab=vdd}
T {4 fins: parks half the cell on refn} 3850 1410 0 0 0.15 0.15 {}
C {nfet.sym} 3700 1600 0 0 {name=N86 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3720 1570 0 1 {name=l407 lab=trim2_b}
C {lab_pin.sym} 3680 1600 0 0 {name=l408 lab=unitgate}
C {lab_pin.sym} 3720 1630 0 1 {name=l409 lab=vss}
C {lab_pin.sym} 3720 1600 0 1 {name=l410 lab=vss}
T {8 fins: half of weight 4} 3750 1610 0 0 0.15 0.15 {}
C {wire.sym} 3900 1600 0 0 {name=CW30 um=0}
C {lab_pin.sym} 3900 1570 0 0 {name=l411 lab=trim2_b}
C {lab_pin.sym} 3900 1630 0 0 {name=l412 lab=vss}
C {pfet.sym} 4100 1400 0 0 {name=N87 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 1370 0 1 {name=l413 lab=trim2_n}
C {lab_pin.sym} 4080 1400 0 0 {name=l414 lab=trim2}
C {lab_pin.sym} 4120 1430 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 4120 1400 0 1 {name=l416 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4150 1410 0 0 0.15 0.15 {}
C {nfet.sym} 4100 1550 0 0 {name=N88 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 1520 0 1 {name=l417 lab=trim2_n}
C {lab_pin.sym} 4080 1550 0 0 {name=l418 lab=trim2}
C {lab_pin.sym} 4120 1580 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 4120 1550 0 1 {name=l420 lab=vss}
T {1 fin: static code inverter, no speed needed} 4150 1560 0 0 0.15 0.15 {}
C {wire.sym} 4400 1400 0 0 {name=CW31 um=0}
C {lab_pin.sym} 4400 1370 0 0 {name=l421 lab=trim2_n}
C {lab_pin.sym} 4400 1430 0 0 {name=l422 lab=vss}
C {pfet.sym} 3200 1900 0 0 {name=N89 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3220 1870 0 1 {name=l423 lab=trim3_a}
C {lab_pin.sym} 3180 1900 0 0 {name=l424 lab=trim3_n}
C {lab_pin.sym} 3220 1930 0 1 {name=l425 lab=trim_signed}
C {lab_pin.sym} 3220 1900 0 1 {name=l426 lab=vdd}
T {8 fins: half the cell width keeps its VDS near the reference} 3250 1910 0 0 0.15 0.15 {}
C {pfet.sym} 3400 1900 0 0 {name=N90 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3420 1870 0 1 {name=l427 lab=trim3_a}
C {lab_pin.sym} 3380 1900 0 0 {name=l428 lab=trim3}
C {lab_pin.sym} 3420 1930 0 1 {name=l429 lab=refp}
C {lab_pin.sym} 3420 1900 0 1 {name=l430 lab=vdd}
T {8 fins: parks half the cell on refp} 3450 1910 0 0 0.15 0.15 {}
C {nfet.sym} 3300 2100 0 0 {name=N91 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3320 2070 0 1 {name=l431 lab=trim3_a}
C {lab_pin.sym} 3280 2100 0 0 {name=l432 lab=unitgate}
C {lab_pin.sym} 3320 2130 0 1 {name=l433 lab=vss}
C {lab_pin.sym} 3320 2100 0 1 {name=l434 lab=vss}
T {16 fins: half of weight 8} 3350 2110 0 0 0.15 0.15 {}
C {wire.sym} 3500 2100 0 0 {name=CW32 um=0}
C {lab_pin.sym} 3500 2070 0 0 {name=l435 lab=trim3_a}
C {lab_pin.sym} 3500 2130 0 0 {name=l436 lab=vss}
C {pfet.sym} 3600 1900 0 0 {name=N92 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3620 1870 0 1 {name=l437 lab=trim3_b}
C {lab_pin.sym} 3580 1900 0 0 {name=l438 lab=trim3_n}
C {lab_pin.sym} 3620 1930 0 1 {name=l439 lab=trim_signed}
C {lab_pin.sym} 3620 1900 0 1 {name=l440 lab=vdd}
T {8 fins: half the cell width keeps its VDS near the reference} 3650 1910 0 0 0.15 0.15 {}
C {pfet.sym} 3800 1900 0 0 {name=N93 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3820 1870 0 1 {name=l441 lab=trim3_b}
C {lab_pin.sym} 3780 1900 0 0 {name=l442 lab=trim3}
C {lab_pin.sym} 3820 1930 0 1 {name=l443 lab=refn}
C {lab_pin.sym} 3820 1900 0 1 {name=l444 lab=vdd}
T {8 fins: parks half the cell on refn} 3850 1910 0 0 0.15 0.15 {}
C {nfet.sym} 3700 2100 0 0 {name=N94 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3720 2070 0 1 {name=l445 lab=trim3_b}
C {lab_pin.sym} 3680 2100 0 0 {name=l446 lab=unitgate}
C {lab_pin.sym} 3720 2130 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 3720 2100 0 1 {name=l448 lab=vss}
T {16 fins: half of weight 8} 3750 2110 0 0 0.15 0.15 {}
C {wire.sym} 3900 2100 0 0 {name=CW33 um=0}
C {lab_pin.sym} 3900 2070 0 0 {name=l449 lab=trim3_b}
C {lab_pin.sym} 3900 2130 0 0 {name=l450 lab=vss}
C {pfet.sym} 4100 1900 0 0 {name=N95 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 1870 0 1 {name=l451 lab=trim3_n}
C {lab_pin.sym} 4080 1900 0 0 {name=l452 lab=trim3}
C {lab_pin.sym} 4120 1930 0 1 {name=l453 lab=vdd}
C {lab_pin.sym} 4120 1900 0 1 {name=l454 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4150 1910 0 0 0.15 0.15 {}
C {nfet.sym} 4100 2050 0 0 {name=N96 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 2020 0 1 {name=l455 lab=trim3_n}
C {lab_pin.sym} 4080 2050 0 0 {name=l456 lab=trim3}
C {lab_pin.sym} 4120 2080 0 1 {name=l457 lab=vss}
C {lab_pin.sym} 4120 2050 0 1 {name=l458 lab=vss}
T {1 fin: static code inverter, no speed needed} 4150 2060 0 0 0.15 0.15 {}
C {wire.sym} 4400 1900 0 0 {name=CW34 um=0}
C {lab_pin.sym} 4400 1870 0 0 {name=l459 lab=trim3_n}
C {lab_pin.sym} 4400 1930 0 0 {name=l460 lab=vss}
C {pfet.sym} 3200 2400 0 0 {name=N97 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3220 2370 0 1 {name=l461 lab=trim4_a}
C {lab_pin.sym} 3180 2400 0 0 {name=l462 lab=trim4_n}
C {lab_pin.sym} 3220 2430 0 1 {name=l463 lab=trim_signed}
C {lab_pin.sym} 3220 2400 0 1 {name=l464 lab=vdd}
T {16 fins: half the cell width keeps its VDS near the reference} 3250 2410 0 0 0.15 0.15 {}
C {pfet.sym} 3400 2400 0 0 {name=N98 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3420 2370 0 1 {name=l465 lab=trim4_a}
C {lab_pin.sym} 3380 2400 0 0 {name=l466 lab=trim4}
C {lab_pin.sym} 3420 2430 0 1 {name=l467 lab=refp}
C {lab_pin.sym} 3420 2400 0 1 {name=l468 lab=vdd}
T {16 fins: parks half the cell on refp} 3450 2410 0 0 0.15 0.15 {}
C {nfet.sym} 3300 2600 0 0 {name=N99 model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 3320 2570 0 1 {name=l469 lab=trim4_a}
C {lab_pin.sym} 3280 2600 0 0 {name=l470 lab=unitgate}
C {lab_pin.sym} 3320 2630 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 3320 2600 0 1 {name=l472 lab=vss}
T {32 fins: half of weight 16} 3350 2610 0 0 0.15 0.15 {}
C {wire.sym} 3500 2600 0 0 {name=CW35 um=0}
C {lab_pin.sym} 3500 2570 0 0 {name=l473 lab=trim4_a}
C {lab_pin.sym} 3500 2630 0 0 {name=l474 lab=vss}
C {pfet.sym} 3600 2400 0 0 {name=N100 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3620 2370 0 1 {name=l475 lab=trim4_b}
C {lab_pin.sym} 3580 2400 0 0 {name=l476 lab=trim4_n}
C {lab_pin.sym} 3620 2430 0 1 {name=l477 lab=trim_signed}
C {lab_pin.sym} 3620 2400 0 1 {name=l478 lab=vdd}
T {16 fins: half the cell width keeps its VDS near the reference} 3650 2410 0 0 0.15 0.15 {}
C {pfet.sym} 3800 2400 0 0 {name=N101 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3820 2370 0 1 {name=l479 lab=trim4_b}
C {lab_pin.sym} 3780 2400 0 0 {name=l480 lab=trim4}
C {lab_pin.sym} 3820 2430 0 1 {name=l481 lab=refn}
C {lab_pin.sym} 3820 2400 0 1 {name=l482 lab=vdd}
T {16 fins: parks half the cell on refn} 3850 2410 0 0 0.15 0.15 {}
C {nfet.sym} 3700 2600 0 0 {name=N102 model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 3720 2570 0 1 {name=l483 lab=trim4_b}
C {lab_pin.sym} 3680 2600 0 0 {name=l484 lab=unitgate}
C {lab_pin.sym} 3720 2630 0 1 {name=l485 lab=vss}
C {lab_pin.sym} 3720 2600 0 1 {name=l486 lab=vss}
T {32 fins: half of weight 16} 3750 2610 0 0 0.15 0.15 {}
C {wire.sym} 3900 2600 0 0 {name=CW36 um=0}
C {lab_pin.sym} 3900 2570 0 0 {name=l487 lab=trim4_b}
C {lab_pin.sym} 3900 2630 0 0 {name=l488 lab=vss}
C {pfet.sym} 4100 2400 0 0 {name=N103 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 2370 0 1 {name=l489 lab=trim4_n}
C {lab_pin.sym} 4080 2400 0 0 {name=l490 lab=trim4}
C {lab_pin.sym} 4120 2430 0 1 {name=l491 lab=vdd}
C {lab_pin.sym} 4120 2400 0 1 {name=l492 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4150 2410 0 0 0.15 0.15 {}
C {nfet.sym} 4100 2550 0 0 {name=N104 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 2520 0 1 {name=l493 lab=trim4_n}
C {lab_pin.sym} 4080 2550 0 0 {name=l494 lab=trim4}
C {lab_pin.sym} 4120 2580 0 1 {name=l495 lab=vss}
C {lab_pin.sym} 4120 2550 0 1 {name=l496 lab=vss}
T {1 fin: static code inverter, no speed needed} 4150 2560 0 0 0.15 0.15 {}
C {wire.sym} 4400 2400 0 0 {name=CW37 um=0}
C {lab_pin.sym} 4400 2370 0 0 {name=l497 lab=trim4_n}
C {lab_pin.sym} 4400 2430 0 0 {name=l498 lab=vss}
C {wire.sym} 5000 0 0 0 {name=CW38 um=5}
C {lab_pin.sym} 5000 -30 0 0 {name=l499 lab=refp}
C {lab_pin.sym} 5000 30 0 0 {name=l500 lab=vss}
C {wire.sym} 5100 0 0 0 {name=CW39 um=5}
C {lab_pin.sym} 5100 -30 0 0 {name=l501 lab=refn}
C {lab_pin.sym} 5100 30 0 0 {name=l502 lab=vss}
C {wire.sym} 5200 0 0 0 {name=CW40 um=20}
C {lab_pin.sym} 5200 -30 0 0 {name=l503 lab=nb}
C {lab_pin.sym} 5200 30 0 0 {name=l504 lab=vss}
C {wire.sym} 5300 0 0 0 {name=CW41 um=0}
C {lab_pin.sym} 5300 -30 0 0 {name=l505 lab=mirror}
C {lab_pin.sym} 5300 30 0 0 {name=l506 lab=vss}
C {wire.sym} 5400 0 0 0 {name=CW42 um=0}
C {lab_pin.sym} 5400 -30 0 0 {name=l507 lab=unit}
C {lab_pin.sym} 5400 30 0 0 {name=l508 lab=vss}
C {wire.sym} 5500 0 0 0 {name=CW43 um=5}
C {lab_pin.sym} 5500 -30 0 0 {name=l509 lab=unitgate}
C {lab_pin.sym} 5500 30 0 0 {name=l510 lab=vss}
C {wire.sym} 5600 0 0 0 {name=CW44 um=0}
C {lab_pin.sym} 5600 -30 0 0 {name=l511 lab=vdd}
C {lab_pin.sym} 5600 30 0 0 {name=l512 lab=vss}
C {wire.sym} 5700 0 0 0 {name=CW45 um=0}
C {lab_pin.sym} 5700 -30 0 0 {name=l513 lab=trim5}
C {lab_pin.sym} 5700 30 0 0 {name=l514 lab=vss}
C {wire.sym} 5800 0 0 0 {name=CW46 um=0}
C {lab_pin.sym} 5800 -30 0 0 {name=l515 lab=trim4}
C {lab_pin.sym} 5800 30 0 0 {name=l516 lab=vss}
C {wire.sym} 5900 0 0 0 {name=CW47 um=0}
C {lab_pin.sym} 5900 -30 0 0 {name=l517 lab=trim3}
C {lab_pin.sym} 5900 30 0 0 {name=l518 lab=vss}
C {wire.sym} 5000 200 0 0 {name=CW48 um=0}
C {lab_pin.sym} 5000 170 0 0 {name=l519 lab=trim2}
C {lab_pin.sym} 5000 230 0 0 {name=l520 lab=vss}
C {wire.sym} 5100 200 0 0 {name=CW49 um=0}
C {lab_pin.sym} 5100 170 0 0 {name=l521 lab=trim1}
C {lab_pin.sym} 5100 230 0 0 {name=l522 lab=vss}
C {wire.sym} 5200 200 0 0 {name=CW50 um=0}
C {lab_pin.sym} 5200 170 0 0 {name=l523 lab=trim0}
C {lab_pin.sym} 5200 230 0 0 {name=l524 lab=vss}
C {wire.sym} 5300 200 0 0 {name=CW51 um=0}
C {lab_pin.sym} 5300 170 0 0 {name=l525 lab=thr5}
C {lab_pin.sym} 5300 230 0 0 {name=l526 lab=vss}
C {wire.sym} 5400 200 0 0 {name=CW52 um=0}
C {lab_pin.sym} 5400 170 0 0 {name=l527 lab=thr4}
C {lab_pin.sym} 5400 230 0 0 {name=l528 lab=vss}
C {wire.sym} 5500 200 0 0 {name=CW53 um=0}
C {lab_pin.sym} 5500 170 0 0 {name=l529 lab=thr3}
C {lab_pin.sym} 5500 230 0 0 {name=l530 lab=vss}
C {wire.sym} 5600 200 0 0 {name=CW54 um=0}
C {lab_pin.sym} 5600 170 0 0 {name=l531 lab=thr2}
C {lab_pin.sym} 5600 230 0 0 {name=l532 lab=vss}
C {wire.sym} 5700 200 0 0 {name=CW55 um=0}
C {lab_pin.sym} 5700 170 0 0 {name=l533 lab=thr1}
C {lab_pin.sym} 5700 230 0 0 {name=l534 lab=vss}
C {wire.sym} 5800 200 0 0 {name=CW56 um=0}
C {lab_pin.sym} 5800 170 0 0 {name=l535 lab=thr0}
C {lab_pin.sym} 5800 230 0 0 {name=l536 lab=vss}
C {wire.sym} 5900 200 0 0 {name=CW57 um=0}
C {lab_pin.sym} 5900 170 0 0 {name=l537 lab=thr_neg}
C {lab_pin.sym} 5900 230 0 0 {name=l538 lab=vss}
