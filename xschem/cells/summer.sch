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
C {ipin.sym} -400 160 0 0 {name=p5 lab=d1p}
C {ipin.sym} -400 200 0 0 {name=p6 lab=d1n}
C {ipin.sym} -400 240 0 0 {name=p7 lab=d2p}
C {ipin.sym} -400 280 0 0 {name=p8 lab=d2n}
C {ipin.sym} -400 320 0 0 {name=p9 lab=tap1_5}
C {ipin.sym} -400 360 0 0 {name=p10 lab=tap1_4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=tap1_3}
C {ipin.sym} -400 440 0 0 {name=p12 lab=tap1_2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=tap1_1}
C {ipin.sym} -400 520 0 0 {name=p14 lab=tap1_0}
C {ipin.sym} -400 560 0 0 {name=p15 lab=tap2_5}
C {ipin.sym} -400 600 0 0 {name=p16 lab=tap2_4}
C {ipin.sym} -400 640 0 0 {name=p17 lab=tap2_3}
C {ipin.sym} -400 680 0 0 {name=p18 lab=tap2_2}
C {ipin.sym} -400 720 0 0 {name=p19 lab=tap2_1}
C {ipin.sym} -400 760 0 0 {name=p20 lab=tap2_0}
C {ipin.sym} -400 800 0 0 {name=p21 lab=nb}
C {iopin.sym} -400 840 0 0 {name=p22 lab=vdd}
C {iopin.sym} -400 880 0 0 {name=p23 lab=vss}
T {main pair: split tail sources joined by R3 set the gain, linear to about 870 mVppd in} 0 -150 0 0 0.15 0.15 {}
C {res.sym} 0 0 0 0 {name=R1 value=137 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
T {137 ohm: 268 mV of main-pair I*R at 1.96 mA, tap 1 LSB 1.25 mV, output common mode kept where the slicer's reference pair passes 0.9 of the threshold} 40 10 0 0 0.15 0.15 {}
C {res.sym} 300 0 0 0 {name=R2 value=137 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=outn}
T {137 ohm: matches R1} 340 10 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=20n nfin=224 m=1}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {224 fins: low VGS at 0.98 mA, so the tails stay in saturation with passives at 0.8} 50 210 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=224 m=1}
C {lab_pin.sym} 320 170 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=vss}
T {224 fins: matches N1} 350 210 0 0 0.15 0.15 {}
C {res.sym} 150 300 0 0 {name=R3 value=390 m=1}
C {lab_pin.sym} 150 270 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 150 330 0 0 {name=l14 lab=sn}
T {390 ohm: gain of 0.57, so 1.6 times the largest trained main cursor stays near 48 of the 63 threshold steps} 190 310 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=N3 model=nmos_lvt l=20n nfin=216 m=1}
C {lab_pin.sym} 20 370 0 1 {name=l15 lab=sp}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l18 lab=vss}
T {216 fins: 0.98 mA from nb, in saturation up to 450 mVppd at every corner} 50 410 0 0 0.15 0.15 {}
C {nfet.sym} 300 400 0 0 {name=N4 model=nmos_lvt l=20n nfin=216 m=1}
C {lab_pin.sym} 320 370 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 280 400 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 320 430 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l22 lab=vss}
T {216 fins: matches N3} 350 410 0 0 0.15 0.15 {}
C {nfet.sym} 1300 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=64 m=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=d1p}
C {lab_pin.sym} 1320 30 0 1 {name=l33 lab=tap1s}
C {lab_pin.sym} 1320 0 0 1 {name=l34 lab=vss}
T {64 fins: VGS 0.40 V at 0.55 mA holds tap source near 0.3 V} 1350 10 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=64 m=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1580 0 0 0 {name=l36 lab=d1n}
C {lab_pin.sym} 1620 30 0 1 {name=l37 lab=tap1s}
C {lab_pin.sym} 1620 0 0 1 {name=l38 lab=vss}
T {64 fins: matches the other side} 1650 10 0 0 0.15 0.15 {}
C {nfet.sym} 1300 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1320 170 0 1 {name=l39 lab=tap1s}
C {lab_pin.sym} 1280 200 0 0 {name=l40 lab=tap1_0}
C {lab_pin.sym} 1320 230 0 1 {name=l41 lab=tap1_cell0}
C {lab_pin.sym} 1320 200 0 1 {name=l42 lab=vss}
T {1 fin: code switch, half the tail width} 1350 210 0 0 0.15 0.15 {}
T {tap DACs: a cleared bit opens its switch, so its unit source draws no current} 1300 -150 0 0 0.15 0.15 {}
C {nfet.sym} 1450 350 0 0 {name=N11 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1470 320 0 1 {name=l47 lab=tap1_cell0}
C {lab_pin.sym} 1430 350 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 1470 380 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1470 350 0 1 {name=l50 lab=vss}
T {2 fins: 1 LSB of 1.25 mV from nb} 1500 360 0 0 0.15 0.15 {}
C {wire.sym} 2300 200 0 0 {name=CW1 um=0}
C {lab_pin.sym} 2300 170 0 0 {name=l59 lab=tap1_cell0}
C {lab_pin.sym} 2300 230 0 0 {name=l60 lab=vss}
C {nfet.sym} 1300 650 0 0 {name=N14 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1320 620 0 1 {name=l63 lab=tap1s}
C {lab_pin.sym} 1280 650 0 0 {name=l64 lab=tap1_1}
C {lab_pin.sym} 1320 680 0 1 {name=l65 lab=tap1_cell1}
C {lab_pin.sym} 1320 650 0 1 {name=l66 lab=vss}
T {2 fins: code switch, half the tail width} 1350 660 0 0 0.15 0.15 {}
C {nfet.sym} 1450 800 0 0 {name=N16 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1470 770 0 1 {name=l71 lab=tap1_cell1}
C {lab_pin.sym} 1430 800 0 0 {name=l72 lab=nb}
C {lab_pin.sym} 1470 830 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1470 800 0 1 {name=l74 lab=vss}
T {4 fins: 2 LSB of 1.25 mV from nb} 1500 810 0 0 0.15 0.15 {}
C {wire.sym} 2300 650 0 0 {name=CW3 um=0}
C {lab_pin.sym} 2300 620 0 0 {name=l83 lab=tap1_cell1}
C {lab_pin.sym} 2300 680 0 0 {name=l84 lab=vss}
C {nfet.sym} 1300 1100 0 0 {name=N19 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1320 1070 0 1 {name=l87 lab=tap1s}
C {lab_pin.sym} 1280 1100 0 0 {name=l88 lab=tap1_2}
C {lab_pin.sym} 1320 1130 0 1 {name=l89 lab=tap1_cell2}
C {lab_pin.sym} 1320 1100 0 1 {name=l90 lab=vss}
T {4 fins: code switch, half the tail width} 1350 1110 0 0 0.15 0.15 {}
C {nfet.sym} 1450 1250 0 0 {name=N21 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1470 1220 0 1 {name=l95 lab=tap1_cell2}
C {lab_pin.sym} 1430 1250 0 0 {name=l96 lab=nb}
C {lab_pin.sym} 1470 1280 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1470 1250 0 1 {name=l98 lab=vss}
T {8 fins: 4 LSB of 1.25 mV from nb} 1500 1260 0 0 0.15 0.15 {}
C {wire.sym} 2300 1100 0 0 {name=CW5 um=0}
C {lab_pin.sym} 2300 1070 0 0 {name=l107 lab=tap1_cell2}
C {lab_pin.sym} 2300 1130 0 0 {name=l108 lab=vss}
C {nfet.sym} 1300 1550 0 0 {name=N24 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1320 1520 0 1 {name=l111 lab=tap1s}
C {lab_pin.sym} 1280 1550 0 0 {name=l112 lab=tap1_3}
C {lab_pin.sym} 1320 1580 0 1 {name=l113 lab=tap1_cell3}
C {lab_pin.sym} 1320 1550 0 1 {name=l114 lab=vss}
T {8 fins: code switch, half the tail width} 1350 1560 0 0 0.15 0.15 {}
C {nfet.sym} 1450 1700 0 0 {name=N26 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1470 1670 0 1 {name=l119 lab=tap1_cell3}
C {lab_pin.sym} 1430 1700 0 0 {name=l120 lab=nb}
C {lab_pin.sym} 1470 1730 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1470 1700 0 1 {name=l122 lab=vss}
T {16 fins: 8 LSB of 1.25 mV from nb} 1500 1710 0 0 0.15 0.15 {}
C {wire.sym} 2300 1550 0 0 {name=CW7 um=0}
C {lab_pin.sym} 2300 1520 0 0 {name=l131 lab=tap1_cell3}
C {lab_pin.sym} 2300 1580 0 0 {name=l132 lab=vss}
C {nfet.sym} 1300 2000 0 0 {name=N29 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1320 1970 0 1 {name=l135 lab=tap1s}
C {lab_pin.sym} 1280 2000 0 0 {name=l136 lab=tap1_4}
C {lab_pin.sym} 1320 2030 0 1 {name=l137 lab=tap1_cell4}
C {lab_pin.sym} 1320 2000 0 1 {name=l138 lab=vss}
T {16 fins: code switch, half the tail width} 1350 2010 0 0 0.15 0.15 {}
C {nfet.sym} 1450 2150 0 0 {name=N31 model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 1470 2120 0 1 {name=l143 lab=tap1_cell4}
C {lab_pin.sym} 1430 2150 0 0 {name=l144 lab=nb}
C {lab_pin.sym} 1470 2180 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1470 2150 0 1 {name=l146 lab=vss}
T {32 fins: 16 LSB of 1.25 mV from nb} 1500 2160 0 0 0.15 0.15 {}
C {wire.sym} 2300 2000 0 0 {name=CW9 um=0}
C {lab_pin.sym} 2300 1970 0 0 {name=l155 lab=tap1_cell4}
C {lab_pin.sym} 2300 2030 0 0 {name=l156 lab=vss}
C {nfet.sym} 1300 2450 0 0 {name=N34 model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 1320 2420 0 1 {name=l159 lab=tap1s}
C {lab_pin.sym} 1280 2450 0 0 {name=l160 lab=tap1_5}
C {lab_pin.sym} 1320 2480 0 1 {name=l161 lab=tap1_cell5}
C {lab_pin.sym} 1320 2450 0 1 {name=l162 lab=vss}
T {32 fins: code switch, half the tail width} 1350 2460 0 0 0.15 0.15 {}
C {nfet.sym} 1450 2600 0 0 {name=N36 model=nmos_lvt l=20n nfin=64 m=1}
C {lab_pin.sym} 1470 2570 0 1 {name=l167 lab=tap1_cell5}
C {lab_pin.sym} 1430 2600 0 0 {name=l168 lab=nb}
C {lab_pin.sym} 1470 2630 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1470 2600 0 1 {name=l170 lab=vss}
T {64 fins: 32 LSB of 1.25 mV from nb} 1500 2610 0 0 0.15 0.15 {}
C {wire.sym} 2300 2450 0 0 {name=CW11 um=0}
C {lab_pin.sym} 2300 2420 0 0 {name=l179 lab=tap1_cell5}
C {lab_pin.sym} 2300 2480 0 0 {name=l180 lab=vss}
C {wire.sym} 2300 -100 0 0 {name=CW13 um=2}
C {lab_pin.sym} 2300 -130 0 0 {name=l183 lab=tap1s}
C {lab_pin.sym} 2300 -70 0 0 {name=l184 lab=vss}
C {nfet.sym} 2800 0 0 0 {name=N39 model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 2820 -30 0 1 {name=l185 lab=outp}
C {lab_pin.sym} 2780 0 0 0 {name=l186 lab=d2p}
C {lab_pin.sym} 2820 30 0 1 {name=l187 lab=tap2s}
C {lab_pin.sym} 2820 0 0 1 {name=l188 lab=vss}
T {32 fins: half the tap 1 current at the same VGS, so the tap source stays near 0.3 V} 2850 10 0 0 0.15 0.15 {}
C {nfet.sym} 3100 0 0 0 {name=N40 model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 3120 -30 0 1 {name=l189 lab=outn}
C {lab_pin.sym} 3080 0 0 0 {name=l190 lab=d2n}
C {lab_pin.sym} 3120 30 0 1 {name=l191 lab=tap2s}
C {lab_pin.sym} 3120 0 0 1 {name=l192 lab=vss}
T {32 fins: matches N39} 3150 10 0 0 0.15 0.15 {}
C {nfet.sym} 2800 200 0 0 {name=N41 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2820 170 0 1 {name=l193 lab=tap2s}
C {lab_pin.sym} 2780 200 0 0 {name=l194 lab=tap2_0}
C {lab_pin.sym} 2820 230 0 1 {name=l195 lab=tap2_cell0}
C {lab_pin.sym} 2820 200 0 1 {name=l196 lab=vss}
T {1 fin: code switch, as wide as its tail} 2850 210 0 0 0.15 0.15 {}
C {nfet.sym} 2950 350 0 0 {name=N43 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2970 320 0 1 {name=l201 lab=tap2_cell0}
C {lab_pin.sym} 2930 350 0 0 {name=l202 lab=nb}
C {lab_pin.sym} 2970 380 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2970 350 0 1 {name=l204 lab=vss}
T {1 fin: 1 LSB of 0.62 mV from nb} 3000 360 0 0 0.15 0.15 {}
C {wire.sym} 3800 200 0 0 {name=CW14 um=0}
C {lab_pin.sym} 3800 170 0 0 {name=l213 lab=tap2_cell0}
C {lab_pin.sym} 3800 230 0 0 {name=l214 lab=vss}
C {nfet.sym} 2800 650 0 0 {name=N46 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2820 620 0 1 {name=l217 lab=tap2s}
C {lab_pin.sym} 2780 650 0 0 {name=l218 lab=tap2_1}
C {lab_pin.sym} 2820 680 0 1 {name=l219 lab=tap2_cell1}
C {lab_pin.sym} 2820 650 0 1 {name=l220 lab=vss}
T {1 fin: code switch, half the tail width} 2850 660 0 0 0.15 0.15 {}
C {nfet.sym} 2950 800 0 0 {name=N48 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2970 770 0 1 {name=l225 lab=tap2_cell1}
C {lab_pin.sym} 2930 800 0 0 {name=l226 lab=nb}
C {lab_pin.sym} 2970 830 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2970 800 0 1 {name=l228 lab=vss}
T {2 fins: 2 LSB of 0.62 mV from nb} 3000 810 0 0 0.15 0.15 {}
C {wire.sym} 3800 650 0 0 {name=CW16 um=0}
C {lab_pin.sym} 3800 620 0 0 {name=l237 lab=tap2_cell1}
C {lab_pin.sym} 3800 680 0 0 {name=l238 lab=vss}
C {nfet.sym} 2800 1100 0 0 {name=N51 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2820 1070 0 1 {name=l241 lab=tap2s}
C {lab_pin.sym} 2780 1100 0 0 {name=l242 lab=tap2_2}
C {lab_pin.sym} 2820 1130 0 1 {name=l243 lab=tap2_cell2}
C {lab_pin.sym} 2820 1100 0 1 {name=l244 lab=vss}
T {2 fins: code switch, half the tail width} 2850 1110 0 0 0.15 0.15 {}
C {nfet.sym} 2950 1250 0 0 {name=N53 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2970 1220 0 1 {name=l249 lab=tap2_cell2}
C {lab_pin.sym} 2930 1250 0 0 {name=l250 lab=nb}
C {lab_pin.sym} 2970 1280 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2970 1250 0 1 {name=l252 lab=vss}
T {4 fins: 4 LSB of 0.62 mV from nb} 3000 1260 0 0 0.15 0.15 {}
C {wire.sym} 3800 1100 0 0 {name=CW18 um=0}
C {lab_pin.sym} 3800 1070 0 0 {name=l261 lab=tap2_cell2}
C {lab_pin.sym} 3800 1130 0 0 {name=l262 lab=vss}
C {nfet.sym} 2800 1550 0 0 {name=N56 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2820 1520 0 1 {name=l265 lab=tap2s}
C {lab_pin.sym} 2780 1550 0 0 {name=l266 lab=tap2_3}
C {lab_pin.sym} 2820 1580 0 1 {name=l267 lab=tap2_cell3}
C {lab_pin.sym} 2820 1550 0 1 {name=l268 lab=vss}
T {4 fins: code switch, half the tail width} 2850 1560 0 0 0.15 0.15 {}
C {nfet.sym} 2950 1700 0 0 {name=N58 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2970 1670 0 1 {name=l273 lab=tap2_cell3}
C {lab_pin.sym} 2930 1700 0 0 {name=l274 lab=nb}
C {lab_pin.sym} 2970 1730 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2970 1700 0 1 {name=l276 lab=vss}
T {8 fins: 8 LSB of 0.62 mV from nb} 3000 1710 0 0 0.15 0.15 {}
C {wire.sym} 3800 1550 0 0 {name=CW20 um=0}
C {lab_pin.sym} 3800 1520 0 0 {name=l285 lab=tap2_cell3}
C {lab_pin.sym} 3800 1580 0 0 {name=l286 lab=vss}
C {nfet.sym} 2800 2000 0 0 {name=N61 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2820 1970 0 1 {name=l289 lab=tap2s}
C {lab_pin.sym} 2780 2000 0 0 {name=l290 lab=tap2_4}
C {lab_pin.sym} 2820 2030 0 1 {name=l291 lab=tap2_cell4}
C {lab_pin.sym} 2820 2000 0 1 {name=l292 lab=vss}
T {8 fins: code switch, half the tail width} 2850 2010 0 0 0.15 0.15 {}
C {nfet.sym} 2950 2150 0 0 {name=N63 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 2970 2120 0 1 {name=l297 lab=tap2_cell4}
C {lab_pin.sym} 2930 2150 0 0 {name=l298 lab=nb}
C {lab_pin.sym} 2970 2180 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2970 2150 0 1 {name=l300 lab=vss}
T {16 fins: 16 LSB of 0.62 mV from nb} 3000 2160 0 0 0.15 0.15 {}
C {wire.sym} 3800 2000 0 0 {name=CW22 um=0}
C {lab_pin.sym} 3800 1970 0 0 {name=l309 lab=tap2_cell4}
C {lab_pin.sym} 3800 2030 0 0 {name=l310 lab=vss}
C {nfet.sym} 2800 2450 0 0 {name=N66 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 2820 2420 0 1 {name=l313 lab=tap2s}
C {lab_pin.sym} 2780 2450 0 0 {name=l314 lab=tap2_5}
C {lab_pin.sym} 2820 2480 0 1 {name=l315 lab=tap2_cell5}
C {lab_pin.sym} 2820 2450 0 1 {name=l316 lab=vss}
T {16 fins: code switch, half the tail width} 2850 2460 0 0 0.15 0.15 {}
C {nfet.sym} 2950 2600 0 0 {name=N68 model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 2970 2570 0 1 {name=l321 lab=tap2_cell5}
C {lab_pin.sym} 2930 2600 0 0 {name=l322 lab=nb}
C {lab_pin.sym} 2970 2630 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2970 2600 0 1 {name=l324 lab=vss}
T {32 fins: 32 LSB of 0.62 mV from nb} 3000 2610 0 0 0.15 0.15 {}
C {wire.sym} 3800 2450 0 0 {name=CW24 um=0}
C {lab_pin.sym} 3800 2420 0 0 {name=l333 lab=tap2_cell5}
C {lab_pin.sym} 3800 2480 0 0 {name=l334 lab=vss}
C {wire.sym} 3800 -100 0 0 {name=CW26 um=2}
C {lab_pin.sym} 3800 -130 0 0 {name=l337 lab=tap2s}
C {lab_pin.sym} 3800 -70 0 0 {name=l338 lab=vss}
C {wire.sym} 4500 0 0 0 {name=CW27 um=10}
C {lab_pin.sym} 4500 -30 0 0 {name=l339 lab=outp}
C {lab_pin.sym} 4500 30 0 0 {name=l340 lab=vss}
C {wire.sym} 4600 0 0 0 {name=CW28 um=10}
C {lab_pin.sym} 4600 -30 0 0 {name=l341 lab=outn}
C {lab_pin.sym} 4600 30 0 0 {name=l342 lab=vss}
C {wire.sym} 4700 0 0 0 {name=CW29 um=5}
C {lab_pin.sym} 4700 -30 0 0 {name=l343 lab=inp}
C {lab_pin.sym} 4700 30 0 0 {name=l344 lab=vss}
C {wire.sym} 4800 0 0 0 {name=CW30 um=5}
C {lab_pin.sym} 4800 -30 0 0 {name=l345 lab=inn}
C {lab_pin.sym} 4800 30 0 0 {name=l346 lab=vss}
C {wire.sym} 4900 0 0 0 {name=CW31 um=2}
C {lab_pin.sym} 4900 -30 0 0 {name=l347 lab=sp}
C {lab_pin.sym} 4900 30 0 0 {name=l348 lab=vss}
C {wire.sym} 5000 0 0 0 {name=CW32 um=2}
C {lab_pin.sym} 5000 -30 0 0 {name=l349 lab=sn}
C {lab_pin.sym} 5000 30 0 0 {name=l350 lab=vss}
C {wire.sym} 5200 0 0 0 {name=CW34 um=5}
C {lab_pin.sym} 5200 -30 0 0 {name=l353 lab=d1p}
C {lab_pin.sym} 5200 30 0 0 {name=l354 lab=vss}
C {wire.sym} 5300 0 0 0 {name=CW35 um=5}
C {lab_pin.sym} 5300 -30 0 0 {name=l355 lab=d1n}
C {lab_pin.sym} 5300 30 0 0 {name=l356 lab=vss}
C {wire.sym} 5400 0 0 0 {name=CW36 um=5}
C {lab_pin.sym} 5400 -30 0 0 {name=l357 lab=d2p}
C {lab_pin.sym} 5400 30 0 0 {name=l358 lab=vss}
C {wire.sym} 4500 200 0 0 {name=CW37 um=5}
C {lab_pin.sym} 4500 170 0 0 {name=l359 lab=d2n}
C {lab_pin.sym} 4500 230 0 0 {name=l360 lab=vss}
C {wire.sym} 4600 200 0 0 {name=CW38 um=20}
C {lab_pin.sym} 4600 170 0 0 {name=l361 lab=nb}
C {lab_pin.sym} 4600 230 0 0 {name=l362 lab=vss}
C {wire.sym} 4700 200 0 0 {name=CW39 um=0}
C {lab_pin.sym} 4700 170 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 4700 230 0 0 {name=l364 lab=vss}
C {wire.sym} 4800 200 0 0 {name=CW40 um=0}
C {lab_pin.sym} 4800 170 0 0 {name=l365 lab=tap1_0}
C {lab_pin.sym} 4800 230 0 0 {name=l366 lab=vss}
C {wire.sym} 4900 200 0 0 {name=CW41 um=0}
C {lab_pin.sym} 4900 170 0 0 {name=l367 lab=tap1_1}
C {lab_pin.sym} 4900 230 0 0 {name=l368 lab=vss}
C {wire.sym} 5000 200 0 0 {name=CW42 um=0}
C {lab_pin.sym} 5000 170 0 0 {name=l369 lab=tap1_2}
C {lab_pin.sym} 5000 230 0 0 {name=l370 lab=vss}
C {wire.sym} 5100 200 0 0 {name=CW43 um=0}
C {lab_pin.sym} 5100 170 0 0 {name=l371 lab=tap1_3}
C {lab_pin.sym} 5100 230 0 0 {name=l372 lab=vss}
C {wire.sym} 5200 200 0 0 {name=CW44 um=0}
C {lab_pin.sym} 5200 170 0 0 {name=l373 lab=tap1_4}
C {lab_pin.sym} 5200 230 0 0 {name=l374 lab=vss}
C {wire.sym} 5300 200 0 0 {name=CW45 um=0}
C {lab_pin.sym} 5300 170 0 0 {name=l375 lab=tap1_5}
C {lab_pin.sym} 5300 230 0 0 {name=l376 lab=vss}
C {wire.sym} 5400 200 0 0 {name=CW46 um=0}
C {lab_pin.sym} 5400 170 0 0 {name=l377 lab=tap2_0}
C {lab_pin.sym} 5400 230 0 0 {name=l378 lab=vss}
C {wire.sym} 4500 400 0 0 {name=CW47 um=0}
C {lab_pin.sym} 4500 370 0 0 {name=l379 lab=tap2_1}
C {lab_pin.sym} 4500 430 0 0 {name=l380 lab=vss}
C {wire.sym} 4600 400 0 0 {name=CW48 um=0}
C {lab_pin.sym} 4600 370 0 0 {name=l381 lab=tap2_2}
C {lab_pin.sym} 4600 430 0 0 {name=l382 lab=vss}
C {wire.sym} 4700 400 0 0 {name=CW49 um=0}
C {lab_pin.sym} 4700 370 0 0 {name=l383 lab=tap2_3}
C {lab_pin.sym} 4700 430 0 0 {name=l384 lab=vss}
C {wire.sym} 4800 400 0 0 {name=CW50 um=0}
C {lab_pin.sym} 4800 370 0 0 {name=l385 lab=tap2_4}
C {lab_pin.sym} 4800 430 0 0 {name=l386 lab=vss}
C {wire.sym} 4900 400 0 0 {name=CW51 um=0}
C {lab_pin.sym} 4900 370 0 0 {name=l387 lab=tap2_5}
C {lab_pin.sym} 4900 430 0 0 {name=l388 lab=vss}
