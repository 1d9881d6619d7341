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
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=xp}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=ta}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {nfet.sym} 400 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: 0.5 uA per fin, low vgs leaves the tail headroom when slow and cold} 440 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 1 {name=l5 lab=ap}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=xn}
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
C {nfet.sym} 0 350 0 0 {name=N7 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: 50 uA, gm well above 1/R9 and a low vgs} 40 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 320 0 1 {name=l25 lab=outp}
C {lab_pin.sym} -20 350 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 20 380 0 1 {name=l27 lab=tsp}
C {lab_pin.sym} 20 350 0 1 {name=l28 lab=vss}
C {nfet.sym} 400 350 0 0 {name=N8 model=nmos_lvt l=20n nfin=40 m=1}
T {40 fins: 50 uA, gm well above 1/R9 and a low vgs} 440 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 320 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 380 350 0 0 {name=l30 lab=bn}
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
C {pfet.sym} 1200 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: diode beside 55 on the common mode, so output conductance sets most of the gain} 1240 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=bn}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
C {pfet.sym} 1600 600 0 0 {name=N17 model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: diode beside 55 on the common mode, so output conductance sets most of the gain} 1640 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=bp}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=vdd}
C {pfet.sym} 400 850 0 0 {name=N20 model=pmos_lvt l=20n nfin=56 m=1}
T {56 fins: the first stage has no diode, gate on the common mode} 440 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 820 0 1 {name=l77 lab=an}
C {lab_pin.sym} 380 850 0 0 {name=l78 lab=cma}
C {lab_pin.sym} 420 880 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 420 850 0 1 {name=l80 lab=vdd}
C {pfet.sym} 800 850 0 0 {name=N21 model=pmos_lvt l=20n nfin=56 m=1}
T {56 fins: as N20} 840 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 820 0 1 {name=l81 lab=ap}
C {lab_pin.sym} 780 850 0 0 {name=l82 lab=cma}
C {lab_pin.sym} 820 880 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 820 850 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1200 850 0 0 {name=N22 model=pmos_lvt l=20n nfin=55 m=1}
T {55 fins: same density as the diode, gate on the common mode} 1240 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 820 0 1 {name=l85 lab=bn}
C {lab_pin.sym} 1180 850 0 0 {name=l86 lab=cmb}
C {lab_pin.sym} 1220 880 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 850 0 1 {name=l88 lab=vdd}
C {pfet.sym} 1600 850 0 0 {name=N23 model=pmos_lvt l=20n nfin=55 m=1}
T {55 fins: as N22} 1640 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 820 0 1 {name=l89 lab=bp}
C {lab_pin.sym} 1580 850 0 0 {name=l90 lab=cmb}
C {lab_pin.sym} 1620 880 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 850 0 1 {name=l92 lab=vdd}
C {res.sym} 400 1100 0 0 {name=R1 value=1meg}
T {1 Mohm: common-mode sense} 440 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1070 0 1 {name=l101 lab=an}
C {lab_pin.sym} 400 1130 0 1 {name=l102 lab=cma}
C {res.sym} 800 1100 0 0 {name=R2 value=1meg}
T {1 Mohm: common-mode sense} 840 1145 0 0 0.15 0.15 {}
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
C {res.sym} 400 1350 0 0 {name=R7 value=2meg}
T {2 Mohm: integrator input, the loop corner is about the gain from bp - bn back to senp - senn over 2 pi R7 C1} 440 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1320 0 1 {name=l113 lab=senp}
C {lab_pin.sym} 400 1380 0 1 {name=l114 lab=xp}
C {res.sym} 800 1350 0 0 {name=R8 value=2meg}
T {2 Mohm: as R7} 840 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1320 0 1 {name=l115 lab=senn}
C {lab_pin.sym} 800 1380 0 1 {name=l116 lab=xn}
C {res.sym} 1200 1350 0 0 {name=R9 value=4k}
T {4 kohm: degeneration holds the subtracting gm over temperature, and sets the ff corner at 3.1 kHz} 1240 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1320 0 1 {name=l117 lab=tsp}
C {lab_pin.sym} 1200 1380 0 1 {name=l118 lab=tsn}
C {cap.sym} 1600 1350 0 0 {name=C1 value=10p}
T {10 pF: integrator capacitor from the inverting output back to xp} 1640 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1320 0 1 {name=l119 lab=bn}
C {lab_pin.sym} 1600 1380 0 1 {name=l120 lab=xp}
C {cap.sym} 2000 1350 0 0 {name=C2 value=10p}
T {10 pF: as C1} 2040 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1320 0 1 {name=l121 lab=bp}
C {lab_pin.sym} 2000 1380 0 1 {name=l122 lab=xn}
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
C {wire.sym} 1600 1850 0 0 {name=CW11 um=0}
C {lab_pin.sym} 1600 1820 0 1 {name=l143 lab=cma}
C {lab_pin.sym} 1600 1880 0 1 {name=l144 lab=vss}
C {wire.sym} 2000 1850 0 0 {name=CW12 um=0}
C {lab_pin.sym} 2000 1820 0 1 {name=l145 lab=cmb}
C {lab_pin.sym} 2000 1880 0 1 {name=l146 lab=vss}
C {wire.sym} 400 2100 0 0 {name=CW14 um=5}
C {lab_pin.sym} 400 2070 0 1 {name=l149 lab=xp}
C {lab_pin.sym} 400 2130 0 1 {name=l150 lab=vss}
C {wire.sym} 800 2100 0 0 {name=CW15 um=5}
C {lab_pin.sym} 800 2070 0 1 {name=l151 lab=xn}
C {lab_pin.sym} 800 2130 0 1 {name=l152 lab=vss}
C {wire.sym} 1200 2100 0 0 {name=CW16 um=0}
C {lab_pin.sym} 1200 2070 0 1 {name=l153 lab=ta}
C {lab_pin.sym} 1200 2130 0 1 {name=l154 lab=vss}
C {wire.sym} 1600 2100 0 0 {name=CW17 um=0}
C {lab_pin.sym} 1600 2070 0 1 {name=l155 lab=tb}
C {lab_pin.sym} 1600 2130 0 1 {name=l156 lab=vss}
C {wire.sym} 0 2350 0 0 {name=CW19 um=0}
C {lab_pin.sym} 0 2320 0 1 {name=l159 lab=tsp}
C {lab_pin.sym} 0 2380 0 1 {name=l160 lab=vss}
C {wire.sym} 400 2350 0 0 {name=CW20 um=0}
C {lab_pin.sym} 400 2320 0 1 {name=l161 lab=tsn}
C {lab_pin.sym} 400 2380 0 1 {name=l162 lab=vss}
C {wire.sym} 800 2350 0 0 {name=CW21 um=0}
C {lab_pin.sym} 800 2320 0 1 {name=l163 lab=nb}
C {lab_pin.sym} 800 2380 0 1 {name=l164 lab=vss}
C {cap.sym} 2400 100 0 0 {name=C3 value=1p}
T {1 pF: Miller compensation across the second stage} 2440 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 70 0 1 {name=l165 lab=bp}
C {lab_pin.sym} 2400 130 0 1 {name=l166 lab=zp}
C {cap.sym} 2400 350 0 0 {name=C4 value=1p}
T {1 pF: as C3} 2440 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 320 0 1 {name=l167 lab=bn}
C {lab_pin.sym} 2400 380 0 1 {name=l168 lab=zn}
C {res.sym} 2400 600 0 0 {name=R10 value=3k}
T {3 kohm: moves the zero of C3 out of the right half plane} 2440 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 570 0 1 {name=l169 lab=zp}
C {lab_pin.sym} 2400 630 0 1 {name=l170 lab=an}
C {res.sym} 2400 850 0 0 {name=R11 value=3k}
T {3 kohm: as R10} 2440 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 820 0 1 {name=l171 lab=zn}
C {lab_pin.sym} 2400 880 0 1 {name=l172 lab=ap}
T {Offset cancellation loop after 'Design of 15 Gb/s inductorless limiting amplifier with RSSI and LOS indication in 65nm CMOS'} 0 -620 0 0 0.2 0.2 {}
T {(High Technology Letters, 2014), section 2.3, with its RC low-pass made an active integrator. A positive senp - senn raises bp} 0 -660 0 0 0.2 0.2 {}
T {and pulls current from outp. The amplifier holds xp and xn still, so the sense stays linear on a large offset and the settling} 0 -700 0 0 0.2 0.2 {}
T {after cal keeps the small-signal corner. Its gain (46 to 48 dB) sets the loop gain, 34 at ss and 56 at ff.} 0 -740 0 0 0.2 0.2 {}
T {R9 makes the subtracting transconductance mostly 1/R9. C3 and R10 compensate the loop round C1, which stays above 110 degrees of phase margin.} 0 -780 0 0 0.2 0.2 {}
