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
C {opin.sym} -400 240 0 0 {name=p7 lab=refp}
C {opin.sym} -400 280 0 0 {name=p8 lab=refn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=nb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value=3660.0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=refp}
T {3660 ohm: 2.25 mV in refp - refn for the 0.31 uA that a step moves, about 2 mV at the slicer input} 40 10 0 0 0.15 0.15 {}
C {res.sym} 300 0 0 0 {name=R2 value=3660.0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=refn}
T {3660 ohm: matches R1} 340 10 0 0 0.15 0.15 {}
C {cap.sym} 150 100 0 0 {name=C1 value=200f m=1}
C {lab_pin.sym} 150 70 0 0 {name=l5 lab=refp}
C {lab_pin.sym} 150 130 0 0 {name=l6 lab=refn}
T {200 fF: holds the kickback residue at the next edge with the doubled load} 190 110 0 0 0.15 0.15 {}
C {res.sym} 600 0 0 0 {name=R3 value=6750 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=top}
T {6750 ohm: the trim current alone puts the common mode where the threshold cell has it} 640 10 0 0 0.15 0.15 {}
C {nfet.sym} 0 300 0 0 {name=N1A model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=mirror_1}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {6 fins, six in series: 5 uA copy of nb like the former single fin, with 36 times its area so its threshold spread moves the trim step by about 4%} 50 310 0 0 0.15 0.15 {}
C {nfet.sym} 0 500 0 0 {name=N1B model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 20 470 0 1 {name=l13 lab=mirror_1}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=mirror_2}
C {lab_pin.sym} 20 500 0 1 {name=l16 lab=vss}
T {6 fins: one of the six in series of N1} 50 510 0 0 0.15 0.15 {}
C {nfet.sym} 0 700 0 0 {name=N1C model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=mirror_2}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 730 0 1 {name=l19 lab=mirror_3}
C {lab_pin.sym} 20 700 0 1 {name=l20 lab=vss}
T {6 fins: one of the six in series of N1} 50 710 0 0 0.15 0.15 {}
C {nfet.sym} 0 900 0 0 {name=N1D model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 20 870 0 1 {name=l21 lab=mirror_3}
C {lab_pin.sym} -20 900 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 930 0 1 {name=l23 lab=mirror_4}
C {lab_pin.sym} 20 900 0 1 {name=l24 lab=vss}
T {6 fins: one of the six in series of N1} 50 910 0 0 0.15 0.15 {}
C {nfet.sym} 0 1100 0 0 {name=N1E model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 20 1070 0 1 {name=l25 lab=mirror_4}
C {lab_pin.sym} -20 1100 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 20 1130 0 1 {name=l27 lab=mirror_5}
C {lab_pin.sym} 20 1100 0 1 {name=l28 lab=vss}
T {6 fins: one of the six in series of N1} 50 1110 0 0 0.15 0.15 {}
C {nfet.sym} 0 1300 0 0 {name=N1F model=nmos_lvt l=20n nfin=6 m=1}
C {lab_pin.sym} 20 1270 0 1 {name=l29 lab=mirror_5}
C {lab_pin.sym} -20 1300 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 20 1330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l32 lab=vss}
T {6 fins: one of the six in series of N1} 50 1310 0 0 0.15 0.15 {}
C {pfet.sym} 300 300 0 0 {name=N2A model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 320 270 0 1 {name=l33 lab=diode_1}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 320 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l36 lab=vdd}
T {12 fins, six in series: pmos diode at 5 uA with the ratio of the former 2 fins and 36 times their area, so the mirror ratio holds to about 4%} 350 310 0 0 0.15 0.15 {}
C {pfet.sym} 300 500 0 0 {name=N2B model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 320 470 0 1 {name=l37 lab=diode_2}
C {lab_pin.sym} 280 500 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 320 530 0 1 {name=l39 lab=diode_1}
C {lab_pin.sym} 320 500 0 1 {name=l40 lab=vdd}
T {12 fins: one of the six in series of N2} 350 510 0 0 0.15 0.15 {}
C {pfet.sym} 300 700 0 0 {name=N2C model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 320 670 0 1 {name=l41 lab=diode_3}
C {lab_pin.sym} 280 700 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 320 730 0 1 {name=l43 lab=diode_2}
C {lab_pin.sym} 320 700 0 1 {name=l44 lab=vdd}
T {12 fins: one of the six in series of N2} 350 710 0 0 0.15 0.15 {}
C {pfet.sym} 300 900 0 0 {name=N2D model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 320 870 0 1 {name=l45 lab=diode_4}
C {lab_pin.sym} 280 900 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 320 930 0 1 {name=l47 lab=diode_3}
C {lab_pin.sym} 320 900 0 1 {name=l48 lab=vdd}
T {12 fins: one of the six in series of N2} 350 910 0 0 0.15 0.15 {}
C {pfet.sym} 300 1100 0 0 {name=N2E model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 320 1070 0 1 {name=l49 lab=diode_5}
C {lab_pin.sym} 280 1100 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 320 1130 0 1 {name=l51 lab=diode_4}
C {lab_pin.sym} 320 1100 0 1 {name=l52 lab=vdd}
T {12 fins: one of the six in series of N2} 350 1110 0 0 0.15 0.15 {}
C {pfet.sym} 300 1300 0 0 {name=N2F model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 320 1270 0 1 {name=l53 lab=mirror}
C {lab_pin.sym} 280 1300 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 320 1330 0 1 {name=l55 lab=diode_5}
C {lab_pin.sym} 320 1300 0 1 {name=l56 lab=vdd}
T {12 fins: one of the six in series of N2} 350 1310 0 0 0.15 0.15 {}
C {pfet.sym} 600 300 0 0 {name=N3A model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 620 270 0 1 {name=l57 lab=copy_1}
C {lab_pin.sym} 580 300 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 620 330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l60 lab=vdd}
T {12 fins, six in series: matches N2, 5 uA into the unit reference} 650 310 0 0 0.15 0.15 {}
C {pfet.sym} 600 500 0 0 {name=N3B model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 620 470 0 1 {name=l61 lab=copy_2}
C {lab_pin.sym} 580 500 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 620 530 0 1 {name=l63 lab=copy_1}
C {lab_pin.sym} 620 500 0 1 {name=l64 lab=vdd}
T {12 fins: one of the six in series of N3} 650 510 0 0 0.15 0.15 {}
C {pfet.sym} 600 700 0 0 {name=N3C model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 620 670 0 1 {name=l65 lab=copy_3}
C {lab_pin.sym} 580 700 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} 620 730 0 1 {name=l67 lab=copy_2}
C {lab_pin.sym} 620 700 0 1 {name=l68 lab=vdd}
T {12 fins: one of the six in series of N3} 650 710 0 0 0.15 0.15 {}
C {pfet.sym} 600 900 0 0 {name=N3D model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 620 870 0 1 {name=l69 lab=copy_4}
C {lab_pin.sym} 580 900 0 0 {name=l70 lab=mirror}
C {lab_pin.sym} 620 930 0 1 {name=l71 lab=copy_3}
C {lab_pin.sym} 620 900 0 1 {name=l72 lab=vdd}
T {12 fins: one of the six in series of N3} 650 910 0 0 0.15 0.15 {}
C {pfet.sym} 600 1100 0 0 {name=N3E model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 620 1070 0 1 {name=l73 lab=copy_5}
C {lab_pin.sym} 580 1100 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 620 1130 0 1 {name=l75 lab=copy_4}
C {lab_pin.sym} 620 1100 0 1 {name=l76 lab=vdd}
T {12 fins: one of the six in series of N3} 650 1110 0 0 0.15 0.15 {}
C {pfet.sym} 600 1300 0 0 {name=N3F model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 620 1270 0 1 {name=l77 lab=unit}
C {lab_pin.sym} 580 1300 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 620 1330 0 1 {name=l79 lab=copy_5}
C {lab_pin.sym} 620 1300 0 1 {name=l80 lab=vdd}
T {12 fins: one of the six in series of N3} 650 1310 0 0 0.15 0.15 {}
C {nfet.sym} 900 1500 0 0 {name=N4A model=nmos_lvt l=20n nfin=2020 m=1}
C {lab_pin.sym} 920 1470 0 1 {name=l81 lab=unit}
C {lab_pin.sym} 880 1500 0 0 {name=l82 lab=unitgate}
C {lab_pin.sym} 920 1530 0 1 {name=l83 lab=unit_s}
C {lab_pin.sym} 920 1500 0 1 {name=l84 lab=vss}
T {2020 fins, two in series: unit reference at the sinks' density, about 1.2 nA a fin, fins set by measurement for the former trim step} 950 1510 0 0 0.15 0.15 {}
C {nfet.sym} 900 1700 0 0 {name=N4B model=nmos_lvt l=20n nfin=2020 m=1}
C {lab_pin.sym} 920 1670 0 1 {name=l85 lab=unit_s}
C {lab_pin.sym} 880 1700 0 0 {name=l86 lab=unitgate}
C {lab_pin.sym} 920 1730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 1700 0 1 {name=l88 lab=vss}
T {2020 fins: lower of the two in series of N4} 950 1710 0 0 0.15 0.15 {}
C {nfet.sym} 900 300 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 920 270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l90 lab=unit}
C {lab_pin.sym} 920 330 0 1 {name=l91 lab=unitgate}
C {lab_pin.sym} 920 300 0 1 {name=l92 lab=vss}
T {4 fins: follower holds the reference drain near the dac drains} 950 310 0 0 0.15 0.15 {}
C {nfet.sym} 900 500 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 470 0 1 {name=l93 lab=unitgate}
C {lab_pin.sym} 880 500 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 920 530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l96 lab=vss}
T {2 fins: 10 uA keeps the follower pole above the loop crossover} 950 510 0 0 0.15 0.15 {}
C {cap.sym} 1200 300 0 0 {name=C2 value=200f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l97 lab=unit}
C {lab_pin.sym} 1200 330 0 0 {name=l98 lab=vss}
T {200 fF: makes node unit the dominant pole of the loop} 1240 310 0 0 0.15 0.15 {}
C {pfet.sym} 3200 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 3220 -30 0 1 {name=l99 lab=trim_signed}
C {lab_pin.sym} 3180 0 0 0 {name=l100 lab=trim5}
C {lab_pin.sym} 3220 30 0 1 {name=l101 lab=refn}
C {lab_pin.sym} 3220 0 0 1 {name=l102 lab=vdd}
T {128 fins: sign switch, small drop at 160 uA and VSG 0.45 V} 3250 10 0 0 0.15 0.15 {}
C {pfet.sym} 3500 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 3520 -30 0 1 {name=l103 lab=trim_signed}
C {lab_pin.sym} 3480 0 0 0 {name=l104 lab=trim5_n}
C {lab_pin.sym} 3520 30 0 1 {name=l105 lab=refp}
C {lab_pin.sym} 3520 0 0 1 {name=l106 lab=vdd}
T {128 fins: sign switch, small drop at 160 uA and VSG 0.45 V} 3550 10 0 0 0.15 0.15 {}
C {pfet.sym} 3800 0 0 0 {name=N9 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3820 -30 0 1 {name=l107 lab=trim5_n}
C {lab_pin.sym} 3780 0 0 0 {name=l108 lab=trim5}
C {lab_pin.sym} 3820 30 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3820 0 0 1 {name=l110 lab=vdd}
T {1 fin: static code inverter, no speed needed} 3850 10 0 0 0.15 0.15 {}
C {nfet.sym} 3800 150 0 0 {name=N10 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3820 120 0 1 {name=l111 lab=trim5_n}
C {lab_pin.sym} 3780 150 0 0 {name=l112 lab=trim5}
C {lab_pin.sym} 3820 180 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 3820 150 0 1 {name=l114 lab=vss}
T {1 fin: static code inverter, no speed needed} 3850 160 0 0 0.15 0.15 {}
C {pfet.sym} 6000 0 0 0 {name=N11 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6020 -30 0 1 {name=l115 lab=therm1_n}
C {lab_pin.sym} 5980 0 0 0 {name=l116 lab=trim3}
C {lab_pin.sym} 6020 30 0 1 {name=l117 lab=therm1_x}
C {lab_pin.sym} 6020 0 0 1 {name=l118 lab=vdd}
T {1 fin: nor of trim3 and trim4, static} 6050 10 0 0 0.15 0.15 {}
C {pfet.sym} 6000 150 0 0 {name=N12 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6020 120 0 1 {name=l119 lab=therm1_x}
C {lab_pin.sym} 5980 150 0 0 {name=l120 lab=trim4}
C {lab_pin.sym} 6020 180 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 6020 150 0 1 {name=l122 lab=vdd}
T {1 fin: nor of trim3 and trim4, static} 6050 160 0 0 0.15 0.15 {}
C {nfet.sym} 6300 0 0 0 {name=N13 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6320 -30 0 1 {name=l123 lab=therm1_n}
C {lab_pin.sym} 6280 0 0 0 {name=l124 lab=trim3}
C {lab_pin.sym} 6320 30 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 6320 0 0 1 {name=l126 lab=vss}
T {1 fin: nor of trim3 and trim4, static} 6350 10 0 0 0.15 0.15 {}
C {nfet.sym} 6300 150 0 0 {name=N14 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6320 120 0 1 {name=l127 lab=therm1_n}
C {lab_pin.sym} 6280 150 0 0 {name=l128 lab=trim4}
C {lab_pin.sym} 6320 180 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 6320 150 0 1 {name=l130 lab=vss}
T {1 fin: nor of trim3 and trim4, static} 6350 160 0 0 0.15 0.15 {}
C {pfet.sym} 6600 0 0 0 {name=N15 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6620 -30 0 1 {name=l131 lab=therm1}
C {lab_pin.sym} 6580 0 0 0 {name=l132 lab=therm1_n}
C {lab_pin.sym} 6620 30 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 6620 0 0 1 {name=l134 lab=vdd}
T {1 fin: static code inverter, no speed needed} 6650 10 0 0 0.15 0.15 {}
C {nfet.sym} 6600 150 0 0 {name=N16 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6620 120 0 1 {name=l135 lab=therm1}
C {lab_pin.sym} 6580 150 0 0 {name=l136 lab=therm1_n}
C {lab_pin.sym} 6620 180 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 6620 150 0 1 {name=l138 lab=vss}
T {1 fin: static code inverter, no speed needed} 6650 160 0 0 0.15 0.15 {}
C {pfet.sym} 6000 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6020 370 0 1 {name=l139 lab=therm3_n}
C {lab_pin.sym} 5980 400 0 0 {name=l140 lab=trim3}
C {lab_pin.sym} 6020 430 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 6020 400 0 1 {name=l142 lab=vdd}
T {1 fin: nand of trim3 and trim4, static} 6050 410 0 0 0.15 0.15 {}
C {pfet.sym} 6000 550 0 0 {name=N18 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6020 520 0 1 {name=l143 lab=therm3_n}
C {lab_pin.sym} 5980 550 0 0 {name=l144 lab=trim4}
C {lab_pin.sym} 6020 580 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 6020 550 0 1 {name=l146 lab=vdd}
T {1 fin: nand of trim3 and trim4, static} 6050 560 0 0 0.15 0.15 {}
C {nfet.sym} 6300 400 0 0 {name=N19 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6320 370 0 1 {name=l147 lab=therm3_n}
C {lab_pin.sym} 6280 400 0 0 {name=l148 lab=trim3}
C {lab_pin.sym} 6320 430 0 1 {name=l149 lab=therm3_x}
C {lab_pin.sym} 6320 400 0 1 {name=l150 lab=vss}
T {1 fin: nand of trim3 and trim4, static} 6350 410 0 0 0.15 0.15 {}
C {nfet.sym} 6300 550 0 0 {name=N20 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6320 520 0 1 {name=l151 lab=therm3_x}
C {lab_pin.sym} 6280 550 0 0 {name=l152 lab=trim4}
C {lab_pin.sym} 6320 580 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 6320 550 0 1 {name=l154 lab=vss}
T {1 fin: nand of trim3 and trim4, static} 6350 560 0 0 0.15 0.15 {}
C {pfet.sym} 6600 400 0 0 {name=N21 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6620 370 0 1 {name=l155 lab=therm3}
C {lab_pin.sym} 6580 400 0 0 {name=l156 lab=therm3_n}
C {lab_pin.sym} 6620 430 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 6620 400 0 1 {name=l158 lab=vdd}
T {1 fin: static code inverter, no speed needed} 6650 410 0 0 0.15 0.15 {}
C {nfet.sym} 6600 550 0 0 {name=N22 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 6620 520 0 1 {name=l159 lab=therm3}
C {lab_pin.sym} 6580 550 0 0 {name=l160 lab=therm3_n}
C {lab_pin.sym} 6620 580 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 6620 550 0 1 {name=l162 lab=vss}
T {1 fin: static code inverter, no speed needed} 6650 560 0 0 0.15 0.15 {}
C {pfet.sym} 3200 400 0 0 {name=N23 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3220 370 0 1 {name=l163 lab=trim0_a}
C {lab_pin.sym} 3180 400 0 0 {name=l164 lab=trim0_n}
C {lab_pin.sym} 3220 430 0 1 {name=l165 lab=trim_signed}
C {lab_pin.sym} 3220 400 0 1 {name=l166 lab=vdd}
T {1 fin: steers the half cell, the former width at the former current} 3250 410 0 0 0.15 0.15 {}
C {pfet.sym} 3400 400 0 0 {name=N24 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3420 370 0 1 {name=l167 lab=trim0_a}
C {lab_pin.sym} 3380 400 0 0 {name=l168 lab=trim0}
C {lab_pin.sym} 3420 430 0 1 {name=l169 lab=refp}
C {lab_pin.sym} 3420 400 0 1 {name=l170 lab=vdd}
T {1 fin: parks half the cell on refp} 3450 410 0 0 0.15 0.15 {}
C {nfet.sym} 3300 600 0 0 {name=N25 model=nmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 3320 570 0 1 {name=l171 lab=trim0_a}
C {lab_pin.sym} 3280 600 0 0 {name=l172 lab=unitgate}
C {lab_pin.sym} 3320 630 0 1 {name=l173 lab=trim0_a_s}
C {lab_pin.sym} 3320 600 0 1 {name=l174 lab=vss}
T {128 fins, two in series: half of weight 1, 0.31 uA at about 1.2 nA a fin, so its threshold spread moves a step by about 4% where the former 2 fins moved it by 37%} 3350 610 0 0 0.15 0.15 {}
C {nfet.sym} 3300 750 0 0 {name=N26 model=nmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 3320 720 0 1 {name=l175 lab=trim0_a_s}
C {lab_pin.sym} 3280 750 0 0 {name=l176 lab=unitgate}
C {lab_pin.sym} 3320 780 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 3320 750 0 1 {name=l178 lab=vss}
T {128 fins: lower of the two in series} 3350 760 0 0 0.15 0.15 {}
C {pfet.sym} 3600 400 0 0 {name=N27 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 370 0 1 {name=l179 lab=trim0_b}
C {lab_pin.sym} 3580 400 0 0 {name=l180 lab=trim0_n}
C {lab_pin.sym} 3620 430 0 1 {name=l181 lab=trim_signed}
C {lab_pin.sym} 3620 400 0 1 {name=l182 lab=vdd}
T {1 fin: steers the half cell, the former width at the former current} 3650 410 0 0 0.15 0.15 {}
C {pfet.sym} 3800 400 0 0 {name=N28 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3820 370 0 1 {name=l183 lab=trim0_b}
C {lab_pin.sym} 3780 400 0 0 {name=l184 lab=trim0}
C {lab_pin.sym} 3820 430 0 1 {name=l185 lab=refn}
C {lab_pin.sym} 3820 400 0 1 {name=l186 lab=vdd}
T {1 fin: parks half the cell on refn} 3850 410 0 0 0.15 0.15 {}
C {nfet.sym} 3700 600 0 0 {name=N29 model=nmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 3720 570 0 1 {name=l187 lab=trim0_b}
C {lab_pin.sym} 3680 600 0 0 {name=l188 lab=unitgate}
C {lab_pin.sym} 3720 630 0 1 {name=l189 lab=trim0_b_s}
C {lab_pin.sym} 3720 600 0 1 {name=l190 lab=vss}
T {128 fins, two in series: half of weight 1} 3750 610 0 0 0.15 0.15 {}
C {nfet.sym} 3700 750 0 0 {name=N30 model=nmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 3720 720 0 1 {name=l191 lab=trim0_b_s}
C {lab_pin.sym} 3680 750 0 0 {name=l192 lab=unitgate}
C {lab_pin.sym} 3720 780 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 3720 750 0 1 {name=l194 lab=vss}
T {128 fins: lower of the two in series} 3750 760 0 0 0.15 0.15 {}
C {pfet.sym} 3200 900 0 0 {name=N31 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3220 870 0 1 {name=l195 lab=trim1_a}
C {lab_pin.sym} 3180 900 0 0 {name=l196 lab=trim1_n}
C {lab_pin.sym} 3220 930 0 1 {name=l197 lab=trim_signed}
C {lab_pin.sym} 3220 900 0 1 {name=l198 lab=vdd}
T {2 fins: steers the half cell, the former width at the former current} 3250 910 0 0 0.15 0.15 {}
C {pfet.sym} 3400 900 0 0 {name=N32 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3420 870 0 1 {name=l199 lab=trim1_a}
C {lab_pin.sym} 3380 900 0 0 {name=l200 lab=trim1}
C {lab_pin.sym} 3420 930 0 1 {name=l201 lab=refp}
C {lab_pin.sym} 3420 900 0 1 {name=l202 lab=vdd}
T {2 fins: parks half the cell on refp} 3450 910 0 0 0.15 0.15 {}
C {nfet.sym} 3300 1100 0 0 {name=N33 model=nmos_lvt l=20n nfin=256 m=1}
C {lab_pin.sym} 3320 1070 0 1 {name=l203 lab=trim1_a}
C {lab_pin.sym} 3280 1100 0 0 {name=l204 lab=unitgate}
C {lab_pin.sym} 3320 1130 0 1 {name=l205 lab=trim1_a_s}
C {lab_pin.sym} 3320 1100 0 1 {name=l206 lab=vss}
T {256 fins, two in series: half of weight 2} 3350 1110 0 0 0.15 0.15 {}
C {nfet.sym} 3300 1250 0 0 {name=N34 model=nmos_lvt l=20n nfin=256 m=1}
C {lab_pin.sym} 3320 1220 0 1 {name=l207 lab=trim1_a_s}
C {lab_pin.sym} 3280 1250 0 0 {name=l208 lab=unitgate}
C {lab_pin.sym} 3320 1280 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 3320 1250 0 1 {name=l210 lab=vss}
T {256 fins: lower of the two in series} 3350 1260 0 0 0.15 0.15 {}
C {pfet.sym} 3600 900 0 0 {name=N35 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3620 870 0 1 {name=l211 lab=trim1_b}
C {lab_pin.sym} 3580 900 0 0 {name=l212 lab=trim1_n}
C {lab_pin.sym} 3620 930 0 1 {name=l213 lab=trim_signed}
C {lab_pin.sym} 3620 900 0 1 {name=l214 lab=vdd}
T {2 fins: steers the half cell, the former width at the former current} 3650 910 0 0 0.15 0.15 {}
C {pfet.sym} 3800 900 0 0 {name=N36 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3820 870 0 1 {name=l215 lab=trim1_b}
C {lab_pin.sym} 3780 900 0 0 {name=l216 lab=trim1}
C {lab_pin.sym} 3820 930 0 1 {name=l217 lab=refn}
C {lab_pin.sym} 3820 900 0 1 {name=l218 lab=vdd}
T {2 fins: parks half the cell on refn} 3850 910 0 0 0.15 0.15 {}
C {nfet.sym} 3700 1100 0 0 {name=N37 model=nmos_lvt l=20n nfin=256 m=1}
C {lab_pin.sym} 3720 1070 0 1 {name=l219 lab=trim1_b}
C {lab_pin.sym} 3680 1100 0 0 {name=l220 lab=unitgate}
C {lab_pin.sym} 3720 1130 0 1 {name=l221 lab=trim1_b_s}
C {lab_pin.sym} 3720 1100 0 1 {name=l222 lab=vss}
T {256 fins, two in series: half of weight 2} 3750 1110 0 0 0.15 0.15 {}
C {nfet.sym} 3700 1250 0 0 {name=N38 model=nmos_lvt l=20n nfin=256 m=1}
C {lab_pin.sym} 3720 1220 0 1 {name=l223 lab=trim1_b_s}
C {lab_pin.sym} 3680 1250 0 0 {name=l224 lab=unitgate}
C {lab_pin.sym} 3720 1280 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 3720 1250 0 1 {name=l226 lab=vss}
T {256 fins: lower of the two in series} 3750 1260 0 0 0.15 0.15 {}
C {pfet.sym} 3200 1400 0 0 {name=N39 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3220 1370 0 1 {name=l227 lab=trim2_a}
C {lab_pin.sym} 3180 1400 0 0 {name=l228 lab=trim2_n}
C {lab_pin.sym} 3220 1430 0 1 {name=l229 lab=trim_signed}
C {lab_pin.sym} 3220 1400 0 1 {name=l230 lab=vdd}
T {4 fins: steers the half cell, the former width at the former current} 3250 1410 0 0 0.15 0.15 {}
C {pfet.sym} 3400 1400 0 0 {name=N40 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3420 1370 0 1 {name=l231 lab=trim2_a}
C {lab_pin.sym} 3380 1400 0 0 {name=l232 lab=trim2}
C {lab_pin.sym} 3420 1430 0 1 {name=l233 lab=refp}
C {lab_pin.sym} 3420 1400 0 1 {name=l234 lab=vdd}
T {4 fins: parks half the cell on refp} 3450 1410 0 0 0.15 0.15 {}
C {nfet.sym} 3300 1600 0 0 {name=N41 model=nmos_lvt l=20n nfin=512 m=1}
C {lab_pin.sym} 3320 1570 0 1 {name=l235 lab=trim2_a}
C {lab_pin.sym} 3280 1600 0 0 {name=l236 lab=unitgate}
C {lab_pin.sym} 3320 1630 0 1 {name=l237 lab=trim2_a_s}
C {lab_pin.sym} 3320 1600 0 1 {name=l238 lab=vss}
T {512 fins, two in series: half of weight 4} 3350 1610 0 0 0.15 0.15 {}
C {nfet.sym} 3300 1750 0 0 {name=N42 model=nmos_lvt l=20n nfin=512 m=1}
C {lab_pin.sym} 3320 1720 0 1 {name=l239 lab=trim2_a_s}
C {lab_pin.sym} 3280 1750 0 0 {name=l240 lab=unitgate}
C {lab_pin.sym} 3320 1780 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 3320 1750 0 1 {name=l242 lab=vss}
T {512 fins: lower of the two in series} 3350 1760 0 0 0.15 0.15 {}
C {pfet.sym} 3600 1400 0 0 {name=N43 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3620 1370 0 1 {name=l243 lab=trim2_b}
C {lab_pin.sym} 3580 1400 0 0 {name=l244 lab=trim2_n}
C {lab_pin.sym} 3620 1430 0 1 {name=l245 lab=trim_signed}
C {lab_pin.sym} 3620 1400 0 1 {name=l246 lab=vdd}
T {4 fins: steers the half cell, the former width at the former current} 3650 1410 0 0 0.15 0.15 {}
C {pfet.sym} 3800 1400 0 0 {name=N44 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3820 1370 0 1 {name=l247 lab=trim2_b}
C {lab_pin.sym} 3780 1400 0 0 {name=l248 lab=trim2}
C {lab_pin.sym} 3820 1430 0 1 {name=l249 lab=refn}
C {lab_pin.sym} 3820 1400 0 1 {name=l250 lab=vdd}
T {4 fins: parks half the cell on refn} 3850 1410 0 0 0.15 0.15 {}
C {nfet.sym} 3700 1600 0 0 {name=N45 model=nmos_lvt l=20n nfin=512 m=1}
C {lab_pin.sym} 3720 1570 0 1 {name=l251 lab=trim2_b}
C {lab_pin.sym} 3680 1600 0 0 {name=l252 lab=unitgate}
C {lab_pin.sym} 3720 1630 0 1 {name=l253 lab=trim2_b_s}
C {lab_pin.sym} 3720 1600 0 1 {name=l254 lab=vss}
T {512 fins, two in series: half of weight 4} 3750 1610 0 0 0.15 0.15 {}
C {nfet.sym} 3700 1750 0 0 {name=N46 model=nmos_lvt l=20n nfin=512 m=1}
C {lab_pin.sym} 3720 1720 0 1 {name=l255 lab=trim2_b_s}
C {lab_pin.sym} 3680 1750 0 0 {name=l256 lab=unitgate}
C {lab_pin.sym} 3720 1780 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 3720 1750 0 1 {name=l258 lab=vss}
T {512 fins: lower of the two in series} 3750 1760 0 0 0.15 0.15 {}
C {pfet.sym} 3200 1900 0 0 {name=N47 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3220 1870 0 1 {name=l259 lab=therm1_a}
C {lab_pin.sym} 3180 1900 0 0 {name=l260 lab=therm1_n}
C {lab_pin.sym} 3220 1930 0 1 {name=l261 lab=trim_signed}
C {lab_pin.sym} 3220 1900 0 1 {name=l262 lab=vdd}
T {8 fins: steers the half cell, the former width at the former current} 3250 1910 0 0 0.15 0.15 {}
C {pfet.sym} 3400 1900 0 0 {name=N48 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3420 1870 0 1 {name=l263 lab=therm1_a}
C {lab_pin.sym} 3380 1900 0 0 {name=l264 lab=therm1}
C {lab_pin.sym} 3420 1930 0 1 {name=l265 lab=refp}
C {lab_pin.sym} 3420 1900 0 1 {name=l266 lab=vdd}
T {8 fins: parks half the cell on refp} 3450 1910 0 0 0.15 0.15 {}
C {nfet.sym} 3300 2100 0 0 {name=N49 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3320 2070 0 1 {name=l267 lab=therm1_a}
C {lab_pin.sym} 3280 2100 0 0 {name=l268 lab=unitgate}
C {lab_pin.sym} 3320 2130 0 1 {name=l269 lab=therm1_a_s}
C {lab_pin.sym} 3320 2100 0 1 {name=l270 lab=vss}
T {1024 fins, two in series: half of one of three equal cells of weight 8 for trim4 and trim3} 3350 2110 0 0 0.15 0.15 {}
C {nfet.sym} 3300 2250 0 0 {name=N50 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3320 2220 0 1 {name=l271 lab=therm1_a_s}
C {lab_pin.sym} 3280 2250 0 0 {name=l272 lab=unitgate}
C {lab_pin.sym} 3320 2280 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 3320 2250 0 1 {name=l274 lab=vss}
T {1024 fins: lower of the two in series} 3350 2260 0 0 0.15 0.15 {}
C {pfet.sym} 3600 1900 0 0 {name=N51 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3620 1870 0 1 {name=l275 lab=therm1_b}
C {lab_pin.sym} 3580 1900 0 0 {name=l276 lab=therm1_n}
C {lab_pin.sym} 3620 1930 0 1 {name=l277 lab=trim_signed}
C {lab_pin.sym} 3620 1900 0 1 {name=l278 lab=vdd}
T {8 fins: steers the half cell, the former width at the former current} 3650 1910 0 0 0.15 0.15 {}
C {pfet.sym} 3800 1900 0 0 {name=N52 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3820 1870 0 1 {name=l279 lab=therm1_b}
C {lab_pin.sym} 3780 1900 0 0 {name=l280 lab=therm1}
C {lab_pin.sym} 3820 1930 0 1 {name=l281 lab=refn}
C {lab_pin.sym} 3820 1900 0 1 {name=l282 lab=vdd}
T {8 fins: parks half the cell on refn} 3850 1910 0 0 0.15 0.15 {}
C {nfet.sym} 3700 2100 0 0 {name=N53 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3720 2070 0 1 {name=l283 lab=therm1_b}
C {lab_pin.sym} 3680 2100 0 0 {name=l284 lab=unitgate}
C {lab_pin.sym} 3720 2130 0 1 {name=l285 lab=therm1_b_s}
C {lab_pin.sym} 3720 2100 0 1 {name=l286 lab=vss}
T {1024 fins, two in series: half of weight 8} 3750 2110 0 0 0.15 0.15 {}
C {nfet.sym} 3700 2250 0 0 {name=N54 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3720 2220 0 1 {name=l287 lab=therm1_b_s}
C {lab_pin.sym} 3680 2250 0 0 {name=l288 lab=unitgate}
C {lab_pin.sym} 3720 2280 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 3720 2250 0 1 {name=l290 lab=vss}
T {1024 fins: lower of the two in series} 3750 2260 0 0 0.15 0.15 {}
C {pfet.sym} 3200 2400 0 0 {name=N55 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3220 2370 0 1 {name=l291 lab=therm2_a}
C {lab_pin.sym} 3180 2400 0 0 {name=l292 lab=trim4_n}
C {lab_pin.sym} 3220 2430 0 1 {name=l293 lab=trim_signed}
C {lab_pin.sym} 3220 2400 0 1 {name=l294 lab=vdd}
T {8 fins: steers the half cell, the former width at the former current} 3250 2410 0 0 0.15 0.15 {}
C {pfet.sym} 3400 2400 0 0 {name=N56 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3420 2370 0 1 {name=l295 lab=therm2_a}
C {lab_pin.sym} 3380 2400 0 0 {name=l296 lab=trim4}
C {lab_pin.sym} 3420 2430 0 1 {name=l297 lab=refp}
C {lab_pin.sym} 3420 2400 0 1 {name=l298 lab=vdd}
T {8 fins: parks half the cell on refp} 3450 2410 0 0 0.15 0.15 {}
C {nfet.sym} 3300 2600 0 0 {name=N57 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3320 2570 0 1 {name=l299 lab=therm2_a}
C {lab_pin.sym} 3280 2600 0 0 {name=l300 lab=unitgate}
C {lab_pin.sym} 3320 2630 0 1 {name=l301 lab=therm2_a_s}
C {lab_pin.sym} 3320 2600 0 1 {name=l302 lab=vss}
T {1024 fins, two in series: half of one of three equal cells of weight 8 for trim4 and trim3} 3350 2610 0 0 0.15 0.15 {}
C {nfet.sym} 3300 2750 0 0 {name=N58 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3320 2720 0 1 {name=l303 lab=therm2_a_s}
C {lab_pin.sym} 3280 2750 0 0 {name=l304 lab=unitgate}
C {lab_pin.sym} 3320 2780 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 3320 2750 0 1 {name=l306 lab=vss}
T {1024 fins: lower of the two in series} 3350 2760 0 0 0.15 0.15 {}
C {pfet.sym} 3600 2400 0 0 {name=N59 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3620 2370 0 1 {name=l307 lab=therm2_b}
C {lab_pin.sym} 3580 2400 0 0 {name=l308 lab=trim4_n}
C {lab_pin.sym} 3620 2430 0 1 {name=l309 lab=trim_signed}
C {lab_pin.sym} 3620 2400 0 1 {name=l310 lab=vdd}
T {8 fins: steers the half cell, the former width at the former current} 3650 2410 0 0 0.15 0.15 {}
C {pfet.sym} 3800 2400 0 0 {name=N60 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3820 2370 0 1 {name=l311 lab=therm2_b}
C {lab_pin.sym} 3780 2400 0 0 {name=l312 lab=trim4}
C {lab_pin.sym} 3820 2430 0 1 {name=l313 lab=refn}
C {lab_pin.sym} 3820 2400 0 1 {name=l314 lab=vdd}
T {8 fins: parks half the cell on refn} 3850 2410 0 0 0.15 0.15 {}
C {nfet.sym} 3700 2600 0 0 {name=N61 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3720 2570 0 1 {name=l315 lab=therm2_b}
C {lab_pin.sym} 3680 2600 0 0 {name=l316 lab=unitgate}
C {lab_pin.sym} 3720 2630 0 1 {name=l317 lab=therm2_b_s}
C {lab_pin.sym} 3720 2600 0 1 {name=l318 lab=vss}
T {1024 fins, two in series: half of weight 8} 3750 2610 0 0 0.15 0.15 {}
C {nfet.sym} 3700 2750 0 0 {name=N62 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3720 2720 0 1 {name=l319 lab=therm2_b_s}
C {lab_pin.sym} 3680 2750 0 0 {name=l320 lab=unitgate}
C {lab_pin.sym} 3720 2780 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 3720 2750 0 1 {name=l322 lab=vss}
T {1024 fins: lower of the two in series} 3750 2760 0 0 0.15 0.15 {}
C {pfet.sym} 3200 2900 0 0 {name=N63 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3220 2870 0 1 {name=l323 lab=therm3_a}
C {lab_pin.sym} 3180 2900 0 0 {name=l324 lab=therm3_n}
C {lab_pin.sym} 3220 2930 0 1 {name=l325 lab=trim_signed}
C {lab_pin.sym} 3220 2900 0 1 {name=l326 lab=vdd}
T {8 fins: steers the half cell, the former width at the former current} 3250 2910 0 0 0.15 0.15 {}
C {pfet.sym} 3400 2900 0 0 {name=N64 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3420 2870 0 1 {name=l327 lab=therm3_a}
C {lab_pin.sym} 3380 2900 0 0 {name=l328 lab=therm3}
C {lab_pin.sym} 3420 2930 0 1 {name=l329 lab=refp}
C {lab_pin.sym} 3420 2900 0 1 {name=l330 lab=vdd}
T {8 fins: parks half the cell on refp} 3450 2910 0 0 0.15 0.15 {}
C {nfet.sym} 3300 3100 0 0 {name=N65 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3320 3070 0 1 {name=l331 lab=therm3_a}
C {lab_pin.sym} 3280 3100 0 0 {name=l332 lab=unitgate}
C {lab_pin.sym} 3320 3130 0 1 {name=l333 lab=therm3_a_s}
C {lab_pin.sym} 3320 3100 0 1 {name=l334 lab=vss}
T {1024 fins, two in series: half of one of three equal cells of weight 8 for trim4 and trim3} 3350 3110 0 0 0.15 0.15 {}
C {nfet.sym} 3300 3250 0 0 {name=N66 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3320 3220 0 1 {name=l335 lab=therm3_a_s}
C {lab_pin.sym} 3280 3250 0 0 {name=l336 lab=unitgate}
C {lab_pin.sym} 3320 3280 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 3320 3250 0 1 {name=l338 lab=vss}
T {1024 fins: lower of the two in series} 3350 3260 0 0 0.15 0.15 {}
C {pfet.sym} 3600 2900 0 0 {name=N67 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3620 2870 0 1 {name=l339 lab=therm3_b}
C {lab_pin.sym} 3580 2900 0 0 {name=l340 lab=therm3_n}
C {lab_pin.sym} 3620 2930 0 1 {name=l341 lab=trim_signed}
C {lab_pin.sym} 3620 2900 0 1 {name=l342 lab=vdd}
T {8 fins: steers the half cell, the former width at the former current} 3650 2910 0 0 0.15 0.15 {}
C {pfet.sym} 3800 2900 0 0 {name=N68 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3820 2870 0 1 {name=l343 lab=therm3_b}
C {lab_pin.sym} 3780 2900 0 0 {name=l344 lab=therm3}
C {lab_pin.sym} 3820 2930 0 1 {name=l345 lab=refn}
C {lab_pin.sym} 3820 2900 0 1 {name=l346 lab=vdd}
T {8 fins: parks half the cell on refn} 3850 2910 0 0 0.15 0.15 {}
C {nfet.sym} 3700 3100 0 0 {name=N69 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3720 3070 0 1 {name=l347 lab=therm3_b}
C {lab_pin.sym} 3680 3100 0 0 {name=l348 lab=unitgate}
C {lab_pin.sym} 3720 3130 0 1 {name=l349 lab=therm3_b_s}
C {lab_pin.sym} 3720 3100 0 1 {name=l350 lab=vss}
T {1024 fins, two in series: half of weight 8} 3750 3110 0 0 0.15 0.15 {}
C {nfet.sym} 3700 3250 0 0 {name=N70 model=nmos_lvt l=20n nfin=1024 m=1}
C {lab_pin.sym} 3720 3220 0 1 {name=l351 lab=therm3_b_s}
C {lab_pin.sym} 3680 3250 0 0 {name=l352 lab=unitgate}
C {lab_pin.sym} 3720 3280 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 3720 3250 0 1 {name=l354 lab=vss}
T {1024 fins: lower of the two in series} 3750 3260 0 0 0.15 0.15 {}
C {pfet.sym} 4400 400 0 0 {name=N71 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4420 370 0 1 {name=l355 lab=trim0_n}
C {lab_pin.sym} 4380 400 0 0 {name=l356 lab=trim0}
C {lab_pin.sym} 4420 430 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 4420 400 0 1 {name=l358 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4450 410 0 0 0.15 0.15 {}
C {nfet.sym} 4400 550 0 0 {name=N72 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4420 520 0 1 {name=l359 lab=trim0_n}
C {lab_pin.sym} 4380 550 0 0 {name=l360 lab=trim0}
C {lab_pin.sym} 4420 580 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 4420 550 0 1 {name=l362 lab=vss}
T {1 fin: static code inverter, no speed needed} 4450 560 0 0 0.15 0.15 {}
C {pfet.sym} 4400 900 0 0 {name=N73 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4420 870 0 1 {name=l363 lab=trim1_n}
C {lab_pin.sym} 4380 900 0 0 {name=l364 lab=trim1}
C {lab_pin.sym} 4420 930 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 4420 900 0 1 {name=l366 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4450 910 0 0 0.15 0.15 {}
C {nfet.sym} 4400 1050 0 0 {name=N74 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4420 1020 0 1 {name=l367 lab=trim1_n}
C {lab_pin.sym} 4380 1050 0 0 {name=l368 lab=trim1}
C {lab_pin.sym} 4420 1080 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 4420 1050 0 1 {name=l370 lab=vss}
T {1 fin: static code inverter, no speed needed} 4450 1060 0 0 0.15 0.15 {}
C {pfet.sym} 4400 1400 0 0 {name=N75 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4420 1370 0 1 {name=l371 lab=trim2_n}
C {lab_pin.sym} 4380 1400 0 0 {name=l372 lab=trim2}
C {lab_pin.sym} 4420 1430 0 1 {name=l373 lab=vdd}
C {lab_pin.sym} 4420 1400 0 1 {name=l374 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4450 1410 0 0 0.15 0.15 {}
C {nfet.sym} 4400 1550 0 0 {name=N76 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4420 1520 0 1 {name=l375 lab=trim2_n}
C {lab_pin.sym} 4380 1550 0 0 {name=l376 lab=trim2}
C {lab_pin.sym} 4420 1580 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 4420 1550 0 1 {name=l378 lab=vss}
T {1 fin: static code inverter, no speed needed} 4450 1560 0 0 0.15 0.15 {}
C {pfet.sym} 4400 1900 0 0 {name=N77 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4420 1870 0 1 {name=l379 lab=trim4_n}
C {lab_pin.sym} 4380 1900 0 0 {name=l380 lab=trim4}
C {lab_pin.sym} 4420 1930 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 4420 1900 0 1 {name=l382 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4450 1910 0 0 0.15 0.15 {}
C {nfet.sym} 4400 2050 0 0 {name=N78 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4420 2020 0 1 {name=l383 lab=trim4_n}
C {lab_pin.sym} 4380 2050 0 0 {name=l384 lab=trim4}
C {lab_pin.sym} 4420 2080 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 4420 2050 0 1 {name=l386 lab=vss}
T {1 fin: static code inverter, no speed needed} 4450 2060 0 0 0.15 0.15 {}
C {wire.sym} 8000 0 0 0 {name=CW1 um=2}
C {lab_pin.sym} 8000 -30 0 0 {name=l387 lab=trim_signed}
C {lab_pin.sym} 8000 30 0 0 {name=l388 lab=vss}
C {wire.sym} 8100 0 0 0 {name=CW2 um=0}
C {lab_pin.sym} 8100 -30 0 0 {name=l389 lab=trim5_n}
C {lab_pin.sym} 8100 30 0 0 {name=l390 lab=vss}
C {wire.sym} 8200 0 0 0 {name=CW3 um=0}
C {lab_pin.sym} 8200 -30 0 0 {name=l391 lab=therm1}
C {lab_pin.sym} 8200 30 0 0 {name=l392 lab=vss}
C {wire.sym} 8300 0 0 0 {name=CW4 um=0}
C {lab_pin.sym} 8300 -30 0 0 {name=l393 lab=therm1_n}
C {lab_pin.sym} 8300 30 0 0 {name=l394 lab=vss}
C {wire.sym} 8400 0 0 0 {name=CW5 um=0}
C {lab_pin.sym} 8400 -30 0 0 {name=l395 lab=therm1_x}
C {lab_pin.sym} 8400 30 0 0 {name=l396 lab=vss}
C {wire.sym} 8500 0 0 0 {name=CW6 um=0}
C {lab_pin.sym} 8500 -30 0 0 {name=l397 lab=therm3}
C {lab_pin.sym} 8500 30 0 0 {name=l398 lab=vss}
C {wire.sym} 8600 0 0 0 {name=CW7 um=0}
C {lab_pin.sym} 8600 -30 0 0 {name=l399 lab=therm3_n}
C {lab_pin.sym} 8600 30 0 0 {name=l400 lab=vss}
C {wire.sym} 8700 0 0 0 {name=CW8 um=0}
C {lab_pin.sym} 8700 -30 0 0 {name=l401 lab=therm3_x}
C {lab_pin.sym} 8700 30 0 0 {name=l402 lab=vss}
C {wire.sym} 8800 0 0 0 {name=CW9 um=0}
C {lab_pin.sym} 8800 -30 0 0 {name=l403 lab=trim0_a}
C {lab_pin.sym} 8800 30 0 0 {name=l404 lab=vss}
C {wire.sym} 8900 0 0 0 {name=CW10 um=0}
C {lab_pin.sym} 8900 -30 0 0 {name=l405 lab=trim0_a_s}
C {lab_pin.sym} 8900 30 0 0 {name=l406 lab=vss}
C {wire.sym} 8000 200 0 0 {name=CW11 um=0}
C {lab_pin.sym} 8000 170 0 0 {name=l407 lab=trim0_b}
C {lab_pin.sym} 8000 230 0 0 {name=l408 lab=vss}
C {wire.sym} 8100 200 0 0 {name=CW12 um=0}
C {lab_pin.sym} 8100 170 0 0 {name=l409 lab=trim0_b_s}
C {lab_pin.sym} 8100 230 0 0 {name=l410 lab=vss}
C {wire.sym} 8200 200 0 0 {name=CW13 um=0}
C {lab_pin.sym} 8200 170 0 0 {name=l411 lab=trim1_a}
C {lab_pin.sym} 8200 230 0 0 {name=l412 lab=vss}
C {wire.sym} 8300 200 0 0 {name=CW14 um=0}
C {lab_pin.sym} 8300 170 0 0 {name=l413 lab=trim1_a_s}
C {lab_pin.sym} 8300 230 0 0 {name=l414 lab=vss}
C {wire.sym} 8400 200 0 0 {name=CW15 um=0}
C {lab_pin.sym} 8400 170 0 0 {name=l415 lab=trim1_b}
C {lab_pin.sym} 8400 230 0 0 {name=l416 lab=vss}
C {wire.sym} 8500 200 0 0 {name=CW16 um=0}
C {lab_pin.sym} 8500 170 0 0 {name=l417 lab=trim1_b_s}
C {lab_pin.sym} 8500 230 0 0 {name=l418 lab=vss}
C {wire.sym} 8600 200 0 0 {name=CW17 um=0}
C {lab_pin.sym} 8600 170 0 0 {name=l419 lab=trim2_a}
C {lab_pin.sym} 8600 230 0 0 {name=l420 lab=vss}
C {wire.sym} 8700 200 0 0 {name=CW18 um=0}
C {lab_pin.sym} 8700 170 0 0 {name=l421 lab=trim2_a_s}
C {lab_pin.sym} 8700 230 0 0 {name=l422 lab=vss}
C {wire.sym} 8800 200 0 0 {name=CW19 um=0}
C {lab_pin.sym} 8800 170 0 0 {name=l423 lab=trim2_b}
C {lab_pin.sym} 8800 230 0 0 {name=l424 lab=vss}
C {wire.sym} 8900 200 0 0 {name=CW20 um=0}
C {lab_pin.sym} 8900 170 0 0 {name=l425 lab=trim2_b_s}
C {lab_pin.sym} 8900 230 0 0 {name=l426 lab=vss}
C {wire.sym} 8000 400 0 0 {name=CW21 um=0}
C {lab_pin.sym} 8000 370 0 0 {name=l427 lab=therm1_a}
C {lab_pin.sym} 8000 430 0 0 {name=l428 lab=vss}
C {wire.sym} 8100 400 0 0 {name=CW22 um=0}
C {lab_pin.sym} 8100 370 0 0 {name=l429 lab=therm1_a_s}
C {lab_pin.sym} 8100 430 0 0 {name=l430 lab=vss}
C {wire.sym} 8200 400 0 0 {name=CW23 um=0}
C {lab_pin.sym} 8200 370 0 0 {name=l431 lab=therm1_b}
C {lab_pin.sym} 8200 430 0 0 {name=l432 lab=vss}
C {wire.sym} 8300 400 0 0 {name=CW24 um=0}
C {lab_pin.sym} 8300 370 0 0 {name=l433 lab=therm1_b_s}
C {lab_pin.sym} 8300 430 0 0 {name=l434 lab=vss}
C {wire.sym} 8400 400 0 0 {name=CW25 um=0}
C {lab_pin.sym} 8400 370 0 0 {name=l435 lab=therm2_a}
C {lab_pin.sym} 8400 430 0 0 {name=l436 lab=vss}
C {wire.sym} 8500 400 0 0 {name=CW26 um=0}
C {lab_pin.sym} 8500 370 0 0 {name=l437 lab=therm2_a_s}
C {lab_pin.sym} 8500 430 0 0 {name=l438 lab=vss}
C {wire.sym} 8600 400 0 0 {name=CW27 um=0}
C {lab_pin.sym} 8600 370 0 0 {name=l439 lab=therm2_b}
C {lab_pin.sym} 8600 430 0 0 {name=l440 lab=vss}
C {wire.sym} 8700 400 0 0 {name=CW28 um=0}
C {lab_pin.sym} 8700 370 0 0 {name=l441 lab=therm2_b_s}
C {lab_pin.sym} 8700 430 0 0 {name=l442 lab=vss}
C {wire.sym} 8800 400 0 0 {name=CW29 um=0}
C {lab_pin.sym} 8800 370 0 0 {name=l443 lab=therm3_a}
C {lab_pin.sym} 8800 430 0 0 {name=l444 lab=vss}
C {wire.sym} 8900 400 0 0 {name=CW30 um=0}
C {lab_pin.sym} 8900 370 0 0 {name=l445 lab=therm3_a_s}
C {lab_pin.sym} 8900 430 0 0 {name=l446 lab=vss}
C {wire.sym} 8000 600 0 0 {name=CW31 um=0}
C {lab_pin.sym} 8000 570 0 0 {name=l447 lab=therm3_b}
C {lab_pin.sym} 8000 630 0 0 {name=l448 lab=vss}
C {wire.sym} 8100 600 0 0 {name=CW32 um=0}
C {lab_pin.sym} 8100 570 0 0 {name=l449 lab=therm3_b_s}
C {lab_pin.sym} 8100 630 0 0 {name=l450 lab=vss}
C {wire.sym} 8200 600 0 0 {name=CW33 um=0}
C {lab_pin.sym} 8200 570 0 0 {name=l451 lab=trim0_n}
C {lab_pin.sym} 8200 630 0 0 {name=l452 lab=vss}
C {wire.sym} 8300 600 0 0 {name=CW34 um=0}
C {lab_pin.sym} 8300 570 0 0 {name=l453 lab=trim1_n}
C {lab_pin.sym} 8300 630 0 0 {name=l454 lab=vss}
C {wire.sym} 8400 600 0 0 {name=CW35 um=0}
C {lab_pin.sym} 8400 570 0 0 {name=l455 lab=trim2_n}
C {lab_pin.sym} 8400 630 0 0 {name=l456 lab=vss}
C {wire.sym} 8500 600 0 0 {name=CW36 um=0}
C {lab_pin.sym} 8500 570 0 0 {name=l457 lab=trim4_n}
C {lab_pin.sym} 8500 630 0 0 {name=l458 lab=vss}
C {wire.sym} 8600 600 0 0 {name=CW37 um=0}
C {lab_pin.sym} 8600 570 0 0 {name=l459 lab=mirror_1}
C {lab_pin.sym} 8600 630 0 0 {name=l460 lab=vss}
C {wire.sym} 8700 600 0 0 {name=CW38 um=0}
C {lab_pin.sym} 8700 570 0 0 {name=l461 lab=diode_1}
C {lab_pin.sym} 8700 630 0 0 {name=l462 lab=vss}
C {wire.sym} 8800 600 0 0 {name=CW39 um=0}
C {lab_pin.sym} 8800 570 0 0 {name=l463 lab=copy_1}
C {lab_pin.sym} 8800 630 0 0 {name=l464 lab=vss}
C {wire.sym} 8900 600 0 0 {name=CW40 um=0}
C {lab_pin.sym} 8900 570 0 0 {name=l465 lab=mirror_2}
C {lab_pin.sym} 8900 630 0 0 {name=l466 lab=vss}
C {wire.sym} 8000 800 0 0 {name=CW41 um=0}
C {lab_pin.sym} 8000 770 0 0 {name=l467 lab=diode_2}
C {lab_pin.sym} 8000 830 0 0 {name=l468 lab=vss}
C {wire.sym} 8100 800 0 0 {name=CW42 um=0}
C {lab_pin.sym} 8100 770 0 0 {name=l469 lab=copy_2}
C {lab_pin.sym} 8100 830 0 0 {name=l470 lab=vss}
C {wire.sym} 8200 800 0 0 {name=CW43 um=0}
C {lab_pin.sym} 8200 770 0 0 {name=l471 lab=mirror_3}
C {lab_pin.sym} 8200 830 0 0 {name=l472 lab=vss}
C {wire.sym} 8300 800 0 0 {name=CW44 um=0}
C {lab_pin.sym} 8300 770 0 0 {name=l473 lab=diode_3}
C {lab_pin.sym} 8300 830 0 0 {name=l474 lab=vss}
C {wire.sym} 8400 800 0 0 {name=CW45 um=0}
C {lab_pin.sym} 8400 770 0 0 {name=l475 lab=copy_3}
C {lab_pin.sym} 8400 830 0 0 {name=l476 lab=vss}
C {wire.sym} 8500 800 0 0 {name=CW46 um=0}
C {lab_pin.sym} 8500 770 0 0 {name=l477 lab=mirror_4}
C {lab_pin.sym} 8500 830 0 0 {name=l478 lab=vss}
C {wire.sym} 8600 800 0 0 {name=CW47 um=0}
C {lab_pin.sym} 8600 770 0 0 {name=l479 lab=diode_4}
C {lab_pin.sym} 8600 830 0 0 {name=l480 lab=vss}
C {wire.sym} 8700 800 0 0 {name=CW48 um=0}
C {lab_pin.sym} 8700 770 0 0 {name=l481 lab=copy_4}
C {lab_pin.sym} 8700 830 0 0 {name=l482 lab=vss}
C {wire.sym} 8800 800 0 0 {name=CW49 um=0}
C {lab_pin.sym} 8800 770 0 0 {name=l483 lab=mirror_5}
C {lab_pin.sym} 8800 830 0 0 {name=l484 lab=vss}
C {wire.sym} 8900 800 0 0 {name=CW50 um=0}
C {lab_pin.sym} 8900 770 0 0 {name=l485 lab=diode_5}
C {lab_pin.sym} 8900 830 0 0 {name=l486 lab=vss}
C {wire.sym} 8000 1000 0 0 {name=CW51 um=0}
C {lab_pin.sym} 8000 970 0 0 {name=l487 lab=copy_5}
C {lab_pin.sym} 8000 1030 0 0 {name=l488 lab=vss}
C {wire.sym} 8100 1000 0 0 {name=CW52 um=0}
C {lab_pin.sym} 8100 970 0 0 {name=l489 lab=unit_s}
C {lab_pin.sym} 8100 1030 0 0 {name=l490 lab=vss}
C {wire.sym} 8200 1000 0 0 {name=CW53 um=10}
C {lab_pin.sym} 8200 970 0 0 {name=l491 lab=refp}
C {lab_pin.sym} 8200 1030 0 0 {name=l492 lab=vss}
C {wire.sym} 8300 1000 0 0 {name=CW54 um=10}
C {lab_pin.sym} 8300 970 0 0 {name=l493 lab=refn}
C {lab_pin.sym} 8300 1030 0 0 {name=l494 lab=vss}
C {wire.sym} 8400 1000 0 0 {name=CW55 um=20}
C {lab_pin.sym} 8400 970 0 0 {name=l495 lab=nb}
C {lab_pin.sym} 8400 1030 0 0 {name=l496 lab=vss}
C {wire.sym} 8500 1000 0 0 {name=CW56 um=0}
C {lab_pin.sym} 8500 970 0 0 {name=l497 lab=mirror}
C {lab_pin.sym} 8500 1030 0 0 {name=l498 lab=vss}
C {wire.sym} 8600 1000 0 0 {name=CW57 um=0}
C {lab_pin.sym} 8600 970 0 0 {name=l499 lab=unit}
C {lab_pin.sym} 8600 1030 0 0 {name=l500 lab=vss}
C {wire.sym} 8700 1000 0 0 {name=CW58 um=20}
C {lab_pin.sym} 8700 970 0 0 {name=l501 lab=unitgate}
C {lab_pin.sym} 8700 1030 0 0 {name=l502 lab=vss}
C {wire.sym} 8800 1000 0 0 {name=CW59 um=0}
C {lab_pin.sym} 8800 970 0 0 {name=l503 lab=vdd}
C {lab_pin.sym} 8800 1030 0 0 {name=l504 lab=vss}
C {wire.sym} 8900 1000 0 0 {name=CW60 um=0}
C {lab_pin.sym} 8900 970 0 0 {name=l505 lab=trim5}
C {lab_pin.sym} 8900 1030 0 0 {name=l506 lab=vss}
C {wire.sym} 8000 1200 0 0 {name=CW61 um=0}
C {lab_pin.sym} 8000 1170 0 0 {name=l507 lab=trim4}
C {lab_pin.sym} 8000 1230 0 0 {name=l508 lab=vss}
C {wire.sym} 8100 1200 0 0 {name=CW62 um=0}
C {lab_pin.sym} 8100 1170 0 0 {name=l509 lab=trim3}
C {lab_pin.sym} 8100 1230 0 0 {name=l510 lab=vss}
C {wire.sym} 8200 1200 0 0 {name=CW63 um=0}
C {lab_pin.sym} 8200 1170 0 0 {name=l511 lab=trim2}
C {lab_pin.sym} 8200 1230 0 0 {name=l512 lab=vss}
C {wire.sym} 8300 1200 0 0 {name=CW64 um=0}
C {lab_pin.sym} 8300 1170 0 0 {name=l513 lab=trim1}
C {lab_pin.sym} 8300 1230 0 0 {name=l514 lab=vss}
C {wire.sym} 8400 1200 0 0 {name=CW65 um=0}
C {lab_pin.sym} 8400 1170 0 0 {name=l515 lab=trim0}
C {lab_pin.sym} 8400 1230 0 0 {name=l516 lab=vss}
