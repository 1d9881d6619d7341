v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=senp}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=senn}
C {opin.sym} 300 -220 0 0 {name=p3 lab=outp}
C {opin.sym} 300 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 -340 0 0 {name=p5 lab=nb}
C {iopin.sym} 0 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -460 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 100 0 0 {name=N1 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: 0.5 uA per fin, low vgs leaves the tail headroom when slow and cold} 40 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=an}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=senp}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=ta}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {nfet.sym} 400 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: 0.5 uA per fin, low vgs leaves the tail headroom when slow and cold} 440 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 1 {name=l5 lab=ap}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=senn}
C {lab_pin.sym} 420 130 0 1 {name=l7 lab=ta}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=vss}
C {nfet.sym} 800 100 0 0 {name=N3 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: as N1} 840 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 70 0 1 {name=l9 lab=bn}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=ap}
C {lab_pin.sym} 820 130 0 1 {name=l11 lab=tb}
C {lab_pin.sym} 820 100 0 1 {name=l12 lab=vss}
C {nfet.sym} 1200 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: as N1} 1240 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 70 0 1 {name=l13 lab=bp}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=an}
C {lab_pin.sym} 1220 130 0 1 {name=l15 lab=tb}
C {lab_pin.sym} 1220 100 0 1 {name=l16 lab=vss}
C {nfet.sym} 1600 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: as N1} 1640 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 70 0 1 {name=l17 lab=cn}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 1620 130 0 1 {name=l19 lab=tc}
C {lab_pin.sym} 1620 100 0 1 {name=l20 lab=vss}
C {nfet.sym} 2000 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: as N1} 2040 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 70 0 1 {name=l21 lab=cp}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 2020 130 0 1 {name=l23 lab=tc}
C {lab_pin.sym} 2020 100 0 1 {name=l24 lab=vss}
C {nfet.sym} 0 350 0 0 {name=N7 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: 50 uA, gm well above 1/R9 and a low vgs} 40 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 320 0 1 {name=l25 lab=outp}
C {lab_pin.sym} -20 350 0 0 {name=l26 lab=fp}
C {lab_pin.sym} 20 380 0 1 {name=l27 lab=tsp}
C {lab_pin.sym} 20 350 0 1 {name=l28 lab=vss}
C {nfet.sym} 400 350 0 0 {name=N8 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: 50 uA, gm well above 1/R9 and a low vgs} 440 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 320 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 380 350 0 0 {name=l30 lab=fn}
C {lab_pin.sym} 420 380 0 1 {name=l31 lab=tsn}
C {lab_pin.sym} 420 350 0 1 {name=l32 lab=vss}
C {nfet.sym} 800 350 0 0 {name=N9 model=nmos_lvt l=20n nfin=8 m=1}
T {8 fins: 40 uA per amplifier stage} 840 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 320 0 1 {name=l33 lab=ta}
C {lab_pin.sym} 780 350 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 820 380 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 350 0 1 {name=l36 lab=vss}
C {nfet.sym} 1200 350 0 0 {name=N10 model=nmos_lvt l=20n nfin=8 m=1}
T {8 fins: 40 uA per amplifier stage} 1240 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 320 0 1 {name=l37 lab=tb}
C {lab_pin.sym} 1180 350 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1220 380 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=l40 lab=vss}
C {nfet.sym} 1600 350 0 0 {name=N11 model=nmos_lvt l=20n nfin=8 m=1}
T {8 fins: 40 uA per amplifier stage} 1640 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 320 0 1 {name=l41 lab=tc}
C {lab_pin.sym} 1580 350 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1620 380 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 350 0 1 {name=l44 lab=vss}
C {nfet.sym} 2000 350 0 0 {name=N12 model=nmos_lvt l=20n nfin=10 m=1}
T {10 fins: 50 uA, split so R9 carries no dc current} 2040 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 320 0 1 {name=l45 lab=tsp}
C {lab_pin.sym} 1980 350 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 2020 380 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 350 0 1 {name=l48 lab=vss}
C {nfet.sym} 0 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=10 m=1}
T {10 fins: 50 uA, split so R9 carries no dc current} 40 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=tsn}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
C {pfet.sym} 400 600 0 0 {name=N14 model=pmos_lvt l=20n nfin=8 m=1}
T {8 fins: diode, a seventh of the side current sets the stage gain} 440 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=an}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=an}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
C {pfet.sym} 800 600 0 0 {name=N15 model=pmos_lvt l=20n nfin=8 m=1}
T {8 fins: diode, a seventh of the side current sets the stage gain} 840 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=ap}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=ap}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
C {pfet.sym} 1200 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=8 m=1}
T {8 fins: diode, a seventh of the side current sets the stage gain} 1240 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=bn}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
C {pfet.sym} 1600 600 0 0 {name=N17 model=pmos_lvt l=20n nfin=8 m=1}
T {8 fins: diode, a seventh of the side current sets the stage gain} 1640 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=bp}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=vdd}
C {pfet.sym} 2000 600 0 0 {name=N18 model=pmos_lvt l=20n nfin=8 m=1}
T {8 fins: diode, a seventh of the side current sets the stage gain} 2040 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=cn}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=cn}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=vdd}
C {pfet.sym} 0 850 0 0 {name=N19 model=pmos_lvt l=20n nfin=8 m=1}
T {8 fins: diode, a seventh of the side current sets the stage gain} 40 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 820 0 1 {name=l73 lab=cp}
C {lab_pin.sym} -20 850 0 0 {name=l74 lab=cp}
C {lab_pin.sym} 20 880 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l76 lab=vdd}
C {pfet.sym} 400 850 0 0 {name=N20 model=pmos_lvt l=20n nfin=48 m=1}
T {48 fins: same density as the diode, gate on the common mode} 440 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 820 0 1 {name=l77 lab=an}
C {lab_pin.sym} 380 850 0 0 {name=l78 lab=cma}
C {lab_pin.sym} 420 880 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 420 850 0 1 {name=l80 lab=vdd}
C {pfet.sym} 800 850 0 0 {name=N21 model=pmos_lvt l=20n nfin=48 m=1}
T {48 fins: same density as the diode, gate on the common mode} 840 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 820 0 1 {name=l81 lab=ap}
C {lab_pin.sym} 780 850 0 0 {name=l82 lab=cma}
C {lab_pin.sym} 820 880 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 820 850 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1200 850 0 0 {name=N22 model=pmos_lvt l=20n nfin=48 m=1}
T {48 fins: same density as the diode, gate on the common mode} 1240 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 820 0 1 {name=l85 lab=bn}
C {lab_pin.sym} 1180 850 0 0 {name=l86 lab=cmb}
C {lab_pin.sym} 1220 880 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 850 0 1 {name=l88 lab=vdd}
C {pfet.sym} 1600 850 0 0 {name=N23 model=pmos_lvt l=20n nfin=48 m=1}
T {48 fins: same density as the diode, gate on the common mode} 1640 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 820 0 1 {name=l89 lab=bp}
C {lab_pin.sym} 1580 850 0 0 {name=l90 lab=cmb}
C {lab_pin.sym} 1620 880 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 850 0 1 {name=l92 lab=vdd}
C {pfet.sym} 2000 850 0 0 {name=N24 model=pmos_lvt l=20n nfin=48 m=1}
T {48 fins: same density as the diode, gate on the common mode} 2040 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 820 0 1 {name=l93 lab=cn}
C {lab_pin.sym} 1980 850 0 0 {name=l94 lab=cmc}
C {lab_pin.sym} 2020 880 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2020 850 0 1 {name=l96 lab=vdd}
C {pfet.sym} 0 1100 0 0 {name=N25 model=pmos_lvt l=20n nfin=48 m=1}
T {48 fins: same density as the diode, gate on the common mode} 40 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=cp}
C {lab_pin.sym} -20 1100 0 0 {name=l98 lab=cmc}
C {lab_pin.sym} 20 1130 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l100 lab=vdd}
C {res.sym} 400 1100 0 0 {name=R1 value=1meg}
T {1 Mohm: common-mode sense, about 70 times the diode's 1/gm} 440 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1070 0 1 {name=l101 lab=an}
C {lab_pin.sym} 400 1130 0 1 {name=l102 lab=cma}
C {res.sym} 800 1100 0 0 {name=R2 value=1meg}
T {1 Mohm: common-mode sense, about 70 times the diode's 1/gm} 840 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1070 0 1 {name=l103 lab=ap}
C {lab_pin.sym} 800 1130 0 1 {name=l104 lab=cma}
C {res.sym} 1200 1100 0 0 {name=R3 value=1meg}
T {1 Mohm: as R1} 1240 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1070 0 1 {name=l105 lab=bn}
C {lab_pin.sym} 1200 1130 0 1 {name=l106 lab=cmb}
C {res.sym} 1600 1100 0 0 {name=R4 value=1meg}
T {1 Mohm: as R1} 1640 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1070 0 1 {name=l107 lab=bp}
C {lab_pin.sym} 1600 1130 0 1 {name=l108 lab=cmb}
C {res.sym} 2000 1100 0 0 {name=R5 value=1meg}
T {1 Mohm: as R1} 2040 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1070 0 1 {name=l109 lab=cn}
C {lab_pin.sym} 2000 1130 0 1 {name=l110 lab=cmc}
C {res.sym} 0 1350 0 0 {name=R6 value=1meg}
T {1 Mohm: as R1} 40 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1320 0 1 {name=l111 lab=cp}
C {lab_pin.sym} 0 1380 0 1 {name=l112 lab=cmc}
C {res.sym} 400 1350 0 0 {name=R7 value=56meg}
T {56 Mohm, ideal pre-layout: with C1 a 3.4 ms low-pass} 440 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1320 0 1 {name=l113 lab=cp}
C {lab_pin.sym} 400 1380 0 1 {name=l114 lab=fp}
C {res.sym} 800 1350 0 0 {name=R8 value=56meg}
T {56 Mohm, ideal pre-layout: with C2 a 3.4 ms low-pass} 840 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1320 0 1 {name=l115 lab=cn}
C {lab_pin.sym} 800 1380 0 1 {name=l116 lab=fn}
C {res.sym} 1200 1350 0 0 {name=R9 value=3k}
T {3 kohm: degeneration holds the subtracting gm over temperature} 1240 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1320 0 1 {name=l117 lab=tsp}
C {lab_pin.sym} 1200 1380 0 1 {name=l118 lab=tsn}
C {cap.sym} 1600 1350 0 0 {name=C1 value=60p}
T {60 pF, ideal pre-layout: the ff corner is 3.2 kHz at a loop gain of 42} 1640 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1320 0 1 {name=l119 lab=fp}
C {lab_pin.sym} 1600 1380 0 1 {name=l120 lab=vss}
C {cap.sym} 2000 1350 0 0 {name=C2 value=60p}
T {60 pF, ideal pre-layout: the ff corner is 3.2 kHz at a loop gain of 42} 2040 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1320 0 1 {name=l121 lab=fn}
C {lab_pin.sym} 2000 1380 0 1 {name=l122 lab=vss}
C {wire.sym} 0 1600 0 0 {name=CW1 um=10}
C {lab_pin.sym} 0 1570 0 1 {name=l123 lab=senp}
C {lab_pin.sym} 0 1630 0 1 {name=l124 lab=vss}
C {wire.sym} 400 1600 0 0 {name=CW2 um=10}
C {lab_pin.sym} 400 1570 0 1 {name=l125 lab=senn}
C {lab_pin.sym} 400 1630 0 1 {name=l126 lab=vss}
C {wire.sym} 800 1600 0 0 {name=CW3 um=10}
C {lab_pin.sym} 800 1570 0 1 {name=l127 lab=outp}
C {lab_pin.sym} 800 1630 0 1 {name=l128 lab=vss}
C {wire.sym} 1200 1600 0 0 {name=CW4 um=10}
C {lab_pin.sym} 1200 1570 0 1 {name=l129 lab=outn}
C {lab_pin.sym} 1200 1630 0 1 {name=l130 lab=vss}
C {wire.sym} 1600 1600 0 0 {name=CW5 um=0}
C {lab_pin.sym} 1600 1570 0 1 {name=l131 lab=an}
C {lab_pin.sym} 1600 1630 0 1 {name=l132 lab=vss}
C {wire.sym} 2000 1600 0 0 {name=CW6 um=0}
C {lab_pin.sym} 2000 1570 0 1 {name=l133 lab=ap}
C {lab_pin.sym} 2000 1630 0 1 {name=l134 lab=vss}
C {wire.sym} 0 1850 0 0 {name=CW7 um=0}
C {lab_pin.sym} 0 1820 0 1 {name=l135 lab=bn}
C {lab_pin.sym} 0 1880 0 1 {name=l136 lab=vss}
C {wire.sym} 400 1850 0 0 {name=CW8 um=0}
C {lab_pin.sym} 400 1820 0 1 {name=l137 lab=bp}
C {lab_pin.sym} 400 1880 0 1 {name=l138 lab=vss}
C {wire.sym} 800 1850 0 0 {name=CW9 um=0}
C {lab_pin.sym} 800 1820 0 1 {name=l139 lab=cn}
C {lab_pin.sym} 800 1880 0 1 {name=l140 lab=vss}
C {wire.sym} 1200 1850 0 0 {name=CW10 um=0}
C {lab_pin.sym} 1200 1820 0 1 {name=l141 lab=cp}
C {lab_pin.sym} 1200 1880 0 1 {name=l142 lab=vss}
C {wire.sym} 1600 1850 0 0 {name=CW11 um=0}
C {lab_pin.sym} 1600 1820 0 1 {name=l143 lab=cma}
C {lab_pin.sym} 1600 1880 0 1 {name=l144 lab=vss}
C {wire.sym} 2000 1850 0 0 {name=CW12 um=0}
C {lab_pin.sym} 2000 1820 0 1 {name=l145 lab=cmb}
C {lab_pin.sym} 2000 1880 0 1 {name=l146 lab=vss}
C {wire.sym} 0 2100 0 0 {name=CW13 um=0}
C {lab_pin.sym} 0 2070 0 1 {name=l147 lab=cmc}
C {lab_pin.sym} 0 2130 0 1 {name=l148 lab=vss}
C {wire.sym} 400 2100 0 0 {name=CW14 um=5}
C {lab_pin.sym} 400 2070 0 1 {name=l149 lab=fp}
C {lab_pin.sym} 400 2130 0 1 {name=l150 lab=vss}
C {wire.sym} 800 2100 0 0 {name=CW15 um=5}
C {lab_pin.sym} 800 2070 0 1 {name=l151 lab=fn}
C {lab_pin.sym} 800 2130 0 1 {name=l152 lab=vss}
C {wire.sym} 1200 2100 0 0 {name=CW16 um=0}
C {lab_pin.sym} 1200 2070 0 1 {name=l153 lab=ta}
C {lab_pin.sym} 1200 2130 0 1 {name=l154 lab=vss}
C {wire.sym} 1600 2100 0 0 {name=CW17 um=0}
C {lab_pin.sym} 1600 2070 0 1 {name=l155 lab=tb}
C {lab_pin.sym} 1600 2130 0 1 {name=l156 lab=vss}
C {wire.sym} 2000 2100 0 0 {name=CW18 um=0}
C {lab_pin.sym} 2000 2070 0 1 {name=l157 lab=tc}
C {lab_pin.sym} 2000 2130 0 1 {name=l158 lab=vss}
C {wire.sym} 0 2350 0 0 {name=CW19 um=0}
C {lab_pin.sym} 0 2320 0 1 {name=l159 lab=tsp}
C {lab_pin.sym} 0 2380 0 1 {name=l160 lab=vss}
C {wire.sym} 400 2350 0 0 {name=CW20 um=0}
C {lab_pin.sym} 400 2320 0 1 {name=l161 lab=tsn}
C {lab_pin.sym} 400 2380 0 1 {name=l162 lab=vss}
C {wire.sym} 800 2350 0 0 {name=CW21 um=0}
C {lab_pin.sym} 800 2320 0 1 {name=l163 lab=nb}
C {lab_pin.sym} 800 2380 0 1 {name=l164 lab=vss}
T {Offset cancellation loop after 'Design of 15 Gb/s inductorless limiting amplifier with RSSI and LOS indication in 65nm CMOS'} 0 -620 0 0 0.2 0.2 {}
T {(High Technology Letters, 2014), section 2.3. A positive senp - senn raises fp and pulls current from outp.} 0 -660 0 0 0.2 0.2 {}
T {Each amplifier stage has a diode load of 8 fins and a 48-fin source whose gate sits on the common mode, both at the same} 0 -700 0 0 0.2 0.2 {}
T {current density, so the stage gain is set by the fin ratio (about 5.4 with output conductance) and not by gm/Id.} 0 -740 0 0 0.2 0.2 {}
T {R9 makes the subtracting transconductance mostly 1/R9. The loop gain is 28 at ss and 42 at ff, its spread set by the gain cells.} 0 -780 0 0 0.2 0.2 {}
T {The low-pass is 56 Mohm and 60 pF per side, ideal pre-layout.} 0 -820 0 0 0.2 0.2 {}
