v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=code0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=cal}
C {ipin.sym} -400 320 0 0 {name=p9 lab=nb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value=185}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outn}
T {185: 1.07 mA gives 0.49 V output common mode} 30 40 0 0 0.15 0.15 {}
C {res.sym} 260 0 0 0 {name=R2 value=185}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=outp}
T {185: as R1} 290 40 0 0 0.15 0.15 {}
C {cap.sym} 520 0 0 0 {name=C1 value=55f}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=vss}
T {55f: output pole, code 7 peaks near 11 GHz at tt} 550 40 0 0 0.15 0.15 {}
C {cap.sym} 780 0 0 0 {name=C2 value=55f}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=vss}
T {55f: as C1} 810 40 0 0 0.15 0.15 {}
C {cap.sym} 1040 0 0 0 {name=C3 value=2f}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 lab=gp}
C {lab_pin.sym} 1040 30 0 1 {name=l10 lab=outp}
T {2f: cancels Cgd of N1, the idle pair leaks data in cal} 1070 40 0 0 0.15 0.15 {}
C {cap.sym} 1300 0 0 0 {name=C4 value=2f}
C {lab_pin.sym} 1300 -30 0 1 {name=l11 lab=gn}
C {lab_pin.sym} 1300 30 0 1 {name=l12 lab=outn}
T {2f: cancels Cgd of N2} 1330 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 160 0 0 {name=N1 model=nmos_lvt l=20n nfin=4 m=40}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=outn}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=sa}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=vss}
T {160 fins: 1 mA with the source near 0.24 V at tt} 30 200 0 0 0.15 0.15 {}
C {nfet.sym} 260 160 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 m=40}
C {lab_pin.sym} 280 130 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 240 160 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 280 190 0 1 {name=l19 lab=sb}
C {lab_pin.sym} 280 160 0 1 {name=l20 lab=vss}
T {160 fins: as N1, outp on the inn side} 290 200 0 0 0.15 0.15 {}
C {nfet.sym} 520 160 0 0 {name=N3 model=nmos_lvt l=20n nfin=4 m=56}
C {lab_pin.sym} 540 130 0 1 {name=l21 lab=sa}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=nbm}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l24 lab=vss}
T {224 fins: 1 mA from 20 uA, VDS above 0.2 V with the input common mode at 0.86 VDD} 550 200 0 0 0.15 0.15 {}
C {nfet.sym} 780 160 0 0 {name=N4 model=nmos_lvt l=20n nfin=4 m=56}
C {lab_pin.sym} 800 130 0 1 {name=l25 lab=sb}
C {lab_pin.sym} 760 160 0 0 {name=l26 lab=nbm}
C {lab_pin.sym} 800 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 800 160 0 1 {name=l28 lab=vss}
T {224 fins: as N3} 810 200 0 0 0.15 0.15 {}
C {res.sym} 0 320 0 0 {name=R3 value=1.0k}
C {lab_pin.sym} 0 290 0 1 {name=l29 lab=sa}
C {lab_pin.sym} 0 350 0 1 {name=l30 lab=sb}
T {1.0k: 500 ohm a side, under a third of the tails' output resistance, which would otherwise swamp it} 30 360 0 0 0.15 0.15 {}
C {cap.sym} 0 640 0 0 {name=C5 value=85f}
C {lab_pin.sym} 0 610 0 1 {name=l55 lab=sa}
C {lab_pin.sym} 0 670 0 1 {name=l56 lab=vss}
T {85f: fixed part of the zero, code 7 stays within the gain stage linear range at ss} 30 680 0 0 0.15 0.15 {}
C {cap.sym} 260 640 0 0 {name=C6 value=85f}
C {lab_pin.sym} 260 610 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 260 670 0 1 {name=l58 lab=vss}
T {85f: as C5} 290 680 0 0 0.15 0.15 {}
C {cap.sym} 520 640 0 0 {name=C7 value=15f}
C {lab_pin.sym} 520 610 0 1 {name=l59 lab=sa}
C {lab_pin.sym} 520 670 0 1 {name=l60 lab=ca0}
T {15f: unit step of the zero, switched with the unit shunt branch} 550 680 0 0 0.15 0.15 {}
C {cap.sym} 780 640 0 0 {name=C8 value=15f}
C {lab_pin.sym} 780 610 0 1 {name=l61 lab=sb}
C {lab_pin.sym} 780 670 0 1 {name=l62 lab=cb0}
T {15f: as C7} 810 680 0 0 0.15 0.15 {}
C {nfet.sym} 1040 640 0 0 {name=N8 model=nmos_lvt l=20n nfin=4 m=8}
C {lab_pin.sym} 1060 610 0 1 {name=l63 lab=ca0}
C {lab_pin.sym} 1020 640 0 0 {name=l64 lab=code0}
C {lab_pin.sym} 1060 670 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l66 lab=vss}
T {32 fins: 165 ohm on, 2.5 ps with 15f} 1070 680 0 0 0.15 0.15 {}
C {nfet.sym} 1300 640 0 0 {name=N9 model=nmos_lvt l=20n nfin=4 m=8}
C {lab_pin.sym} 1320 610 0 1 {name=l67 lab=cb0}
C {lab_pin.sym} 1280 640 0 0 {name=l68 lab=code0}
C {lab_pin.sym} 1320 670 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1320 640 0 1 {name=l70 lab=vss}
T {32 fins: as N8} 1330 680 0 0 0.15 0.15 {}
C {cap.sym} 0 800 0 0 {name=C9 value=30f}
C {lab_pin.sym} 0 770 0 1 {name=l71 lab=sa}
C {lab_pin.sym} 0 830 0 1 {name=l72 lab=ca1}
T {30f: two units} 30 840 0 0 0.15 0.15 {}
C {cap.sym} 260 800 0 0 {name=C10 value=30f}
C {lab_pin.sym} 260 770 0 1 {name=l73 lab=sb}
C {lab_pin.sym} 260 830 0 1 {name=l74 lab=cb1}
T {30f: as C9} 290 840 0 0 0.15 0.15 {}
C {nfet.sym} 520 800 0 0 {name=N10 model=nmos_lvt l=20n nfin=4 m=16}
C {lab_pin.sym} 540 770 0 1 {name=l75 lab=ca1}
C {lab_pin.sym} 500 800 0 0 {name=l76 lab=code1}
C {lab_pin.sym} 540 830 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l78 lab=vss}
T {64 fins: scaled with C9} 550 840 0 0 0.15 0.15 {}
C {nfet.sym} 780 800 0 0 {name=N11 model=nmos_lvt l=20n nfin=4 m=16}
C {lab_pin.sym} 800 770 0 1 {name=l79 lab=cb1}
C {lab_pin.sym} 760 800 0 0 {name=l80 lab=code1}
C {lab_pin.sym} 800 830 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 800 800 0 1 {name=l82 lab=vss}
T {64 fins: as N10} 810 840 0 0 0.15 0.15 {}
C {cap.sym} 1040 800 0 0 {name=C11 value=105f}
C {lab_pin.sym} 1040 770 0 1 {name=l83 lab=sa}
C {lab_pin.sym} 1040 830 0 1 {name=l84 lab=ca2}
T {105f: seven units, enough peaking with the passives at 0.8, while 120f overruns the gain stage linear range at ss} 1070 840 0 0 0.15 0.15 {}
C {cap.sym} 1300 800 0 0 {name=C12 value=105f}
C {lab_pin.sym} 1300 770 0 1 {name=l85 lab=sb}
C {lab_pin.sym} 1300 830 0 1 {name=l86 lab=cb2}
T {105f: as C11} 1330 840 0 0 0.15 0.15 {}
C {nfet.sym} 0 960 0 0 {name=N12 model=nmos_lvt l=20n nfin=4 m=56}
C {lab_pin.sym} 20 930 0 1 {name=l87 lab=ca2}
C {lab_pin.sym} -20 960 0 0 {name=l88 lab=code2}
C {lab_pin.sym} 20 990 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l90 lab=vss}
T {224 fins: scaled with C11} 30 1000 0 0 0.15 0.15 {}
C {nfet.sym} 260 960 0 0 {name=N13 model=nmos_lvt l=20n nfin=4 m=56}
C {lab_pin.sym} 280 930 0 1 {name=l91 lab=cb2}
C {lab_pin.sym} 240 960 0 0 {name=l92 lab=code2}
C {lab_pin.sym} 280 990 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 280 960 0 1 {name=l94 lab=vss}
T {224 fins: as N12} 290 1000 0 0 0.15 0.15 {}
C {pfet.sym} 0 1280 0 0 {name=N20 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1250 0 1 {name=l119 lab=caln}
C {lab_pin.sym} -20 1280 0 0 {name=l120 lab=cal}
C {lab_pin.sym} 20 1310 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l122 lab=vdd}
T {2 fins: static level, drives gates only} 30 1320 0 0 0.15 0.15 {}
C {nfet.sym} 260 1280 0 0 {name=N21 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 1250 0 1 {name=l123 lab=caln}
C {lab_pin.sym} 240 1280 0 0 {name=l124 lab=cal}
C {lab_pin.sym} 280 1310 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 280 1280 0 1 {name=l126 lab=vss}
T {2 fins: static level} 290 1320 0 0 0.15 0.15 {}
C {nfet.sym} 0 1440 0 0 {name=N22 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1410 0 1 {name=l127 lab=nbm}
C {lab_pin.sym} -20 1440 0 0 {name=l128 lab=caln}
C {lab_pin.sym} 20 1470 0 1 {name=l129 lab=nb}
C {lab_pin.sym} 20 1440 0 1 {name=l130 lab=vss}
T {2 fins: passes nb, no DC current} 30 1480 0 0 0.15 0.15 {}
C {pfet.sym} 260 1440 0 0 {name=N23 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 1410 0 1 {name=l131 lab=nbm}
C {lab_pin.sym} 240 1440 0 0 {name=l132 lab=cal}
C {lab_pin.sym} 280 1470 0 1 {name=l133 lab=nb}
C {lab_pin.sym} 280 1440 0 1 {name=l134 lab=vdd}
T {2 fins: pairs with N22} 290 1480 0 0 0.15 0.15 {}
C {nfet.sym} 520 1440 0 0 {name=N24 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 540 1410 0 1 {name=l135 lab=nbm}
C {lab_pin.sym} 500 1440 0 0 {name=l136 lab=cal}
C {lab_pin.sym} 540 1470 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 540 1440 0 1 {name=l138 lab=vss}
T {2 fins: turns the signal tails off in cal} 550 1480 0 0 0.15 0.15 {}
C {nfet.sym} 780 1440 0 0 {name=N25 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 800 1410 0 1 {name=l139 lab=nbd}
C {lab_pin.sym} 760 1440 0 0 {name=l140 lab=cal}
C {lab_pin.sym} 800 1470 0 1 {name=l141 lab=nb}
C {lab_pin.sym} 800 1440 0 1 {name=l142 lab=vss}
T {2 fins: passes nb in cal} 810 1480 0 0 0.15 0.15 {}
C {pfet.sym} 1040 1440 0 0 {name=N26 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1060 1410 0 1 {name=l143 lab=nbd}
C {lab_pin.sym} 1020 1440 0 0 {name=l144 lab=caln}
C {lab_pin.sym} 1060 1470 0 1 {name=l145 lab=nb}
C {lab_pin.sym} 1060 1440 0 1 {name=l146 lab=vdd}
T {2 fins: pairs with N25} 1070 1480 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1440 0 0 {name=N27 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1320 1410 0 1 {name=l147 lab=nbd}
C {lab_pin.sym} 1280 1440 0 0 {name=l148 lab=caln}
C {lab_pin.sym} 1320 1470 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1320 1440 0 1 {name=l150 lab=vss}
T {2 fins: dummy tail off in normal mode} 1330 1480 0 0 0.15 0.15 {}
C {res.sym} 0 1600 0 0 {name=R10 value=20k}
C {lab_pin.sym} 0 1570 0 1 {name=l151 lab=inp}
C {lab_pin.sym} 0 1630 0 1 {name=l152 lab=vcm}
T {20k: 40k across the inputs, return loss unchanged} 30 1640 0 0 0.15 0.15 {}
C {res.sym} 260 1600 0 0 {name=R11 value=20k}
C {lab_pin.sym} 260 1570 0 1 {name=l153 lab=inn}
C {lab_pin.sym} 260 1630 0 1 {name=l154 lab=vcm}
T {20k: as R10} 290 1640 0 0 0.15 0.15 {}
C {cap.sym} 520 1600 0 0 {name=C13 value=100f}
C {lab_pin.sym} 520 1570 0 1 {name=l155 lab=vcm}
C {lab_pin.sym} 520 1630 0 1 {name=l156 lab=vss}
T {100f: holds vcm against edge kick} 550 1640 0 0 0.15 0.15 {}
C {nfet.sym} 780 1600 0 0 {name=N28 model=nmos_lvt l=20n nfin=4 m=40}
C {lab_pin.sym} 800 1570 0 1 {name=l157 lab=outn}
C {lab_pin.sym} 760 1600 0 0 {name=l158 lab=vcm}
C {lab_pin.sym} 800 1630 0 1 {name=l159 lab=sd}
C {lab_pin.sym} 800 1600 0 1 {name=l160 lab=vss}
T {160 fins: same VGS as N1} 810 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1040 1600 0 0 {name=N29 model=nmos_lvt l=20n nfin=4 m=40}
C {lab_pin.sym} 1060 1570 0 1 {name=l161 lab=outp}
C {lab_pin.sym} 1020 1600 0 0 {name=l162 lab=vcm}
C {lab_pin.sym} 1060 1630 0 1 {name=l163 lab=sd}
C {lab_pin.sym} 1060 1600 0 1 {name=l164 lab=vss}
T {160 fins: as N28} 1070 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1600 0 0 {name=N30 model=nmos_lvt l=20n nfin=4 m=112}
C {lab_pin.sym} 1320 1570 0 1 {name=l165 lab=sd}
C {lab_pin.sym} 1280 1600 0 0 {name=l166 lab=nbd}
C {lab_pin.sym} 1320 1630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1320 1600 0 1 {name=l168 lab=vss}
T {448 fins: both tails of the signal pair} 1330 1640 0 0 0.15 0.15 {}
C {wire.sym} 0 1760 0 0 {name=CW1 um=20}
C {lab_pin.sym} 0 1730 0 1 {name=l169 lab=outp}
C {lab_pin.sym} 0 1790 0 1 {name=l170 lab=vss}
T {20 um to the gain cell} 30 1800 0 0 0.15 0.15 {}
C {wire.sym} 260 1760 0 0 {name=CW2 um=20}
C {lab_pin.sym} 260 1730 0 1 {name=l171 lab=outn}
C {lab_pin.sym} 260 1790 0 1 {name=l172 lab=vss}
T {20 um to the gain cell} 290 1800 0 0 0.15 0.15 {}
C {wire.sym} 520 1760 0 0 {name=CW3 um=10}
C {lab_pin.sym} 520 1730 0 1 {name=l173 lab=inp}
C {lab_pin.sym} 520 1790 0 1 {name=l174 lab=vss}
T {10 um from the pad or register} 550 1800 0 0 0.15 0.15 {}
C {wire.sym} 780 1760 0 0 {name=CW4 um=10}
C {lab_pin.sym} 780 1730 0 1 {name=l175 lab=inn}
C {lab_pin.sym} 780 1790 0 1 {name=l176 lab=vss}
T {10 um from the pad or register} 810 1800 0 0 0.15 0.15 {}
C {wire.sym} 1040 1760 0 0 {name=CW5 um=50}
C {lab_pin.sym} 1040 1730 0 1 {name=l177 lab=nb}
C {lab_pin.sym} 1040 1790 0 1 {name=l178 lab=vss}
T {50 um from rx_bias} 1070 1800 0 0 0.15 0.15 {}
C {wire.sym} 1300 1760 0 0 {name=CW6 um=10}
C {lab_pin.sym} 1300 1730 0 1 {name=l179 lab=code2}
C {lab_pin.sym} 1300 1790 0 1 {name=l180 lab=vss}
T {10 um from the pad or register} 1330 1800 0 0 0.15 0.15 {}
C {wire.sym} 0 1920 0 0 {name=CW7 um=10}
C {lab_pin.sym} 0 1890 0 1 {name=l181 lab=code1}
C {lab_pin.sym} 0 1950 0 1 {name=l182 lab=vss}
T {10 um from the pad or register} 30 1960 0 0 0.15 0.15 {}
C {wire.sym} 260 1920 0 0 {name=CW8 um=10}
C {lab_pin.sym} 260 1890 0 1 {name=l183 lab=code0}
C {lab_pin.sym} 260 1950 0 1 {name=l184 lab=vss}
T {10 um from the pad or register} 290 1960 0 0 0.15 0.15 {}
C {wire.sym} 520 1920 0 0 {name=CW9 um=10}
C {lab_pin.sym} 520 1890 0 1 {name=l185 lab=cal}
C {lab_pin.sym} 520 1950 0 1 {name=l186 lab=vss}
T {10 um from the pad or register} 550 1960 0 0 0.15 0.15 {}
C {wire.sym} 780 1920 0 0 {name=CW10 um=0}
C {lab_pin.sym} 780 1890 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 780 1950 0 1 {name=l188 lab=vss}
T {local net} 810 1960 0 0 0.15 0.15 {}
C {wire.sym} 1040 1920 0 0 {name=CW11 um=0}
C {lab_pin.sym} 1040 1890 0 1 {name=l189 lab=sa}
C {lab_pin.sym} 1040 1950 0 1 {name=l190 lab=vss}
T {local net} 1070 1960 0 0 0.15 0.15 {}
C {wire.sym} 1300 1920 0 0 {name=CW12 um=0}
C {lab_pin.sym} 1300 1890 0 1 {name=l191 lab=sb}
C {lab_pin.sym} 1300 1950 0 1 {name=l192 lab=vss}
T {local net} 1330 1960 0 0 0.15 0.15 {}
C {wire.sym} 0 2240 0 0 {name=CW19 um=0}
C {lab_pin.sym} 0 2210 0 1 {name=l205 lab=ca0}
C {lab_pin.sym} 0 2270 0 1 {name=l206 lab=vss}
T {local net} 30 2280 0 0 0.15 0.15 {}
C {wire.sym} 260 2240 0 0 {name=CW20 um=0}
C {lab_pin.sym} 260 2210 0 1 {name=l207 lab=cb0}
C {lab_pin.sym} 260 2270 0 1 {name=l208 lab=vss}
T {local net} 290 2280 0 0 0.15 0.15 {}
C {wire.sym} 520 2240 0 0 {name=CW21 um=0}
C {lab_pin.sym} 520 2210 0 1 {name=l209 lab=ca1}
C {lab_pin.sym} 520 2270 0 1 {name=l210 lab=vss}
T {local net} 550 2280 0 0 0.15 0.15 {}
C {wire.sym} 780 2240 0 0 {name=CW22 um=0}
C {lab_pin.sym} 780 2210 0 1 {name=l211 lab=cb1}
C {lab_pin.sym} 780 2270 0 1 {name=l212 lab=vss}
T {local net} 810 2280 0 0 0.15 0.15 {}
C {wire.sym} 1040 2240 0 0 {name=CW23 um=0}
C {lab_pin.sym} 1040 2210 0 1 {name=l213 lab=ca2}
C {lab_pin.sym} 1040 2270 0 1 {name=l214 lab=vss}
T {local net} 1070 2280 0 0 0.15 0.15 {}
C {wire.sym} 1300 2240 0 0 {name=CW24 um=0}
C {lab_pin.sym} 1300 2210 0 1 {name=l215 lab=cb2}
C {lab_pin.sym} 1300 2270 0 1 {name=l216 lab=vss}
T {local net} 1330 2280 0 0 0.15 0.15 {}
C {wire.sym} 780 2400 0 0 {name=CW28 um=0}
C {lab_pin.sym} 780 2370 0 1 {name=l223 lab=caln}
C {lab_pin.sym} 780 2430 0 1 {name=l224 lab=vss}
T {local net} 810 2440 0 0 0.15 0.15 {}
C {wire.sym} 1040 2400 0 0 {name=CW29 um=0}
C {lab_pin.sym} 1040 2370 0 1 {name=l225 lab=nbm}
C {lab_pin.sym} 1040 2430 0 1 {name=l226 lab=vss}
T {local net} 1070 2440 0 0 0.15 0.15 {}
C {wire.sym} 1300 2400 0 0 {name=CW30 um=0}
C {lab_pin.sym} 1300 2370 0 1 {name=l227 lab=nbd}
C {lab_pin.sym} 1300 2430 0 1 {name=l228 lab=vss}
T {local net} 1330 2440 0 0 0.15 0.15 {}
C {wire.sym} 0 2560 0 0 {name=CW31 um=0}
C {lab_pin.sym} 0 2530 0 1 {name=l229 lab=vcm}
C {lab_pin.sym} 0 2590 0 1 {name=l230 lab=vss}
T {local net} 30 2600 0 0 0.15 0.15 {}
C {wire.sym} 260 2560 0 0 {name=CW32 um=0}
C {lab_pin.sym} 260 2530 0 1 {name=l231 lab=sd}
C {lab_pin.sym} 260 2590 0 1 {name=l232 lab=vss}
T {local net} 290 2600 0 0 0.15 0.15 {}
C {res.sym} 0 480 0 0 {name=R12 value=500}
C {lab_pin.sym} 0 450 0 1 {name=l233 lab=inp}
C {lab_pin.sym} 0 510 0 1 {name=l234 lab=gp}
T {500: series arm of the input divider, zero near 1 GHz with C14} 30 520 0 0 0.15 0.15 {}
C {res.sym} 260 480 0 0 {name=R13 value=500}
C {lab_pin.sym} 260 450 0 1 {name=l235 lab=inn}
C {lab_pin.sym} 260 510 0 1 {name=l236 lab=gn}
T {500: as R12} 290 520 0 0 0.15 0.15 {}
C {cap.sym} 520 480 0 0 {name=C14 value=300f}
C {lab_pin.sym} 520 450 0 1 {name=l237 lab=inp}
C {lab_pin.sym} 520 510 0 1 {name=l238 lab=gp}
T {300f: passes the whole pad swing to the gate above the zero} 550 520 0 0 0.15 0.15 {}
C {cap.sym} 780 480 0 0 {name=C15 value=300f}
C {lab_pin.sym} 780 450 0 1 {name=l239 lab=inn}
C {lab_pin.sym} 780 510 0 1 {name=l240 lab=gn}
T {300f: as C14} 810 520 0 0 0.15 0.15 {}
C {res.sym} 1040 480 0 0 {name=R14 value=1.9k}
C {lab_pin.sym} 1040 450 0 1 {name=l241 lab=gp}
C {lab_pin.sym} 1040 510 0 1 {name=l242 lab=gn}
T {1.9k: shunt arm at code 0, the gate takes 0.65 of the pad swing at low frequency} 1070 520 0 0 0.15 0.15 {}
C {res.sym} 1300 480 0 0 {name=R15 value=2.25k}
C {lab_pin.sym} 1300 450 0 1 {name=l243 lab=gp}
C {lab_pin.sym} 1300 510 0 1 {name=l244 lab=ra0}
T {2.25k: unit shunt branch with R16 and N14, about 0.5 dB less low-frequency gain a step} 1330 520 0 0 0.15 0.15 {}
C {res.sym} 0 2720 0 0 {name=R16 value=2.25k}
C {lab_pin.sym} 0 2690 0 1 {name=l245 lab=rb0}
C {lab_pin.sym} 0 2750 0 1 {name=l246 lab=gn}
T {2.25k: as R15} 30 2760 0 0 0.15 0.15 {}
C {pfet.sym} 260 2720 0 0 {name=N14 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 2690 0 1 {name=l247 lab=ra0}
C {lab_pin.sym} 240 2720 0 0 {name=l248 lab=code0n}
C {lab_pin.sym} 280 2750 0 1 {name=l249 lab=rb0}
C {lab_pin.sym} 280 2720 0 1 {name=l250 lab=vdd}
T {2 fins: about 4k on at the differential ground, half of the branch} 290 2760 0 0 0.15 0.15 {}
C {res.sym} 520 2720 0 0 {name=R17 value=1.125k}
C {lab_pin.sym} 520 2690 0 1 {name=l251 lab=gp}
C {lab_pin.sym} 520 2750 0 1 {name=l252 lab=ra1}
T {1.125k: two units} 550 2760 0 0 0.15 0.15 {}
C {res.sym} 780 2720 0 0 {name=R18 value=1.125k}
C {lab_pin.sym} 780 2690 0 1 {name=l253 lab=rb1}
C {lab_pin.sym} 780 2750 0 1 {name=l254 lab=gn}
T {1.125k: as R17} 810 2760 0 0 0.15 0.15 {}
C {pfet.sym} 1040 2720 0 0 {name=N15 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1060 2690 0 1 {name=l255 lab=ra1}
C {lab_pin.sym} 1020 2720 0 0 {name=l256 lab=code1n}
C {lab_pin.sym} 1060 2750 0 1 {name=l257 lab=rb1}
C {lab_pin.sym} 1060 2720 0 1 {name=l258 lab=vdd}
T {4 fins: scaled with the branch conductance, as N14} 1070 2760 0 0 0.15 0.15 {}
C {res.sym} 1300 2720 0 0 {name=R19 value=562}
C {lab_pin.sym} 1300 2690 0 1 {name=l259 lab=gp}
C {lab_pin.sym} 1300 2750 0 1 {name=l260 lab=ra2}
T {562: four units} 1330 2760 0 0 0.15 0.15 {}
C {res.sym} 0 2880 0 0 {name=R20 value=562}
C {lab_pin.sym} 0 2850 0 1 {name=l261 lab=rb2}
C {lab_pin.sym} 0 2910 0 1 {name=l262 lab=gn}
T {562: as R19} 30 2920 0 0 0.15 0.15 {}
C {pfet.sym} 260 2880 0 0 {name=N16 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 280 2850 0 1 {name=l263 lab=ra2}
C {lab_pin.sym} 240 2880 0 0 {name=l264 lab=code2n}
C {lab_pin.sym} 280 2910 0 1 {name=l265 lab=rb2}
C {lab_pin.sym} 280 2880 0 1 {name=l266 lab=vdd}
T {8 fins: scaled with the branch conductance} 290 2920 0 0 0.15 0.15 {}
C {pfet.sym} 520 2880 0 0 {name=N17 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 540 2850 0 1 {name=l267 lab=code0n}
C {lab_pin.sym} 500 2880 0 0 {name=l268 lab=code0}
C {lab_pin.sym} 540 2910 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 540 2880 0 1 {name=l270 lab=vdd}
T {2 fins: static level, drives gates only} 550 2920 0 0 0.15 0.15 {}
C {nfet.sym} 780 2880 0 0 {name=N18 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 800 2850 0 1 {name=l271 lab=code0n}
C {lab_pin.sym} 760 2880 0 0 {name=l272 lab=code0}
C {lab_pin.sym} 800 2910 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 800 2880 0 1 {name=l274 lab=vss}
T {2 fins: static level} 810 2920 0 0 0.15 0.15 {}
C {pfet.sym} 1040 2880 0 0 {name=N19 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1060 2850 0 1 {name=l275 lab=code1n}
C {lab_pin.sym} 1020 2880 0 0 {name=l276 lab=code1}
C {lab_pin.sym} 1060 2910 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1060 2880 0 1 {name=l278 lab=vdd}
T {2 fins: static level, drives gates only} 1070 2920 0 0 0.15 0.15 {}
C {nfet.sym} 1300 2880 0 0 {name=N31 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1320 2850 0 1 {name=l279 lab=code1n}
C {lab_pin.sym} 1280 2880 0 0 {name=l280 lab=code1}
C {lab_pin.sym} 1320 2910 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1320 2880 0 1 {name=l282 lab=vss}
T {2 fins: static level} 1330 2920 0 0 0.15 0.15 {}
C {pfet.sym} 0 3040 0 0 {name=N32 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 3010 0 1 {name=l283 lab=code2n}
C {lab_pin.sym} -20 3040 0 0 {name=l284 lab=code2}
C {lab_pin.sym} 20 3070 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 20 3040 0 1 {name=l286 lab=vdd}
T {2 fins: static level, drives gates only} 30 3080 0 0 0.15 0.15 {}
C {nfet.sym} 260 3040 0 0 {name=N33 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 3010 0 1 {name=l287 lab=code2n}
C {lab_pin.sym} 240 3040 0 0 {name=l288 lab=code2}
C {lab_pin.sym} 280 3070 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 280 3040 0 1 {name=l290 lab=vss}
T {2 fins: static level} 290 3080 0 0 0.15 0.15 {}
C {wire.sym} 520 3040 0 0 {name=CW33 um=0}
C {lab_pin.sym} 520 3010 0 1 {name=l291 lab=gp}
C {lab_pin.sym} 520 3070 0 1 {name=l292 lab=vss}
T {local net} 550 3080 0 0 0.15 0.15 {}
C {wire.sym} 780 3040 0 0 {name=CW34 um=0}
C {lab_pin.sym} 780 3010 0 1 {name=l293 lab=gn}
C {lab_pin.sym} 780 3070 0 1 {name=l294 lab=vss}
T {local net} 810 3080 0 0 0.15 0.15 {}
C {wire.sym} 1040 3040 0 0 {name=CW35 um=0}
C {lab_pin.sym} 1040 3010 0 1 {name=l295 lab=ra0}
C {lab_pin.sym} 1040 3070 0 1 {name=l296 lab=vss}
T {local net} 1070 3080 0 0 0.15 0.15 {}
C {wire.sym} 1300 3040 0 0 {name=CW36 um=0}
C {lab_pin.sym} 1300 3010 0 1 {name=l297 lab=rb0}
C {lab_pin.sym} 1300 3070 0 1 {name=l298 lab=vss}
T {local net} 1330 3080 0 0 0.15 0.15 {}
C {wire.sym} 0 3200 0 0 {name=CW37 um=0}
C {lab_pin.sym} 0 3170 0 1 {name=l299 lab=ra1}
C {lab_pin.sym} 0 3230 0 1 {name=l300 lab=vss}
T {local net} 30 3240 0 0 0.15 0.15 {}
C {wire.sym} 260 3200 0 0 {name=CW38 um=0}
C {lab_pin.sym} 260 3170 0 1 {name=l301 lab=rb1}
C {lab_pin.sym} 260 3230 0 1 {name=l302 lab=vss}
T {local net} 290 3240 0 0 0.15 0.15 {}
C {wire.sym} 520 3200 0 0 {name=CW39 um=0}
C {lab_pin.sym} 520 3170 0 1 {name=l303 lab=ra2}
C {lab_pin.sym} 520 3230 0 1 {name=l304 lab=vss}
T {local net} 550 3240 0 0 0.15 0.15 {}
C {wire.sym} 780 3200 0 0 {name=CW40 um=0}
C {lab_pin.sym} 780 3170 0 1 {name=l305 lab=rb2}
C {lab_pin.sym} 780 3230 0 1 {name=l306 lab=vss}
T {local net} 810 3240 0 0 0.15 0.15 {}
C {wire.sym} 1040 3200 0 0 {name=CW41 um=0}
C {lab_pin.sym} 1040 3170 0 1 {name=l307 lab=code0n}
C {lab_pin.sym} 1040 3230 0 1 {name=l308 lab=vss}
T {local net} 1070 3240 0 0 0.15 0.15 {}
C {wire.sym} 1300 3200 0 0 {name=CW42 um=0}
C {lab_pin.sym} 1300 3170 0 1 {name=l309 lab=code1n}
C {lab_pin.sym} 1300 3230 0 1 {name=l310 lab=vss}
T {local net} 1330 3240 0 0 0.15 0.15 {}
C {wire.sym} 0 3360 0 0 {name=CW43 um=0}
C {lab_pin.sym} 0 3330 0 1 {name=l311 lab=code2n}
C {lab_pin.sym} 0 3390 0 1 {name=l312 lab=vss}
T {local net} 30 3400 0 0 0.15 0.15 {}
