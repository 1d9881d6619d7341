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
C {nfet.sym} 0 100 0 0 {name=N1 model=nmos_lvt l=20n nfin=20 m=1}
T {20 fins: 1 uA per fin, weak inversion for a stage gain near 5} 40 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=an}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=senp}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=ta}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {nfet.sym} 400 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=20 m=1}
T {20 fins: 1 uA per fin, weak inversion for a stage gain near 5} 440 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 1 {name=l5 lab=ap}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=senn}
C {lab_pin.sym} 420 130 0 1 {name=l7 lab=ta}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=vss}
C {nfet.sym} 800 100 0 0 {name=N3 model=nmos_lvt l=20n nfin=20 m=1}
T {20 fins: 1 uA per fin, weak inversion for a stage gain near 5} 840 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 70 0 1 {name=l9 lab=bn}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=ap}
C {lab_pin.sym} 820 130 0 1 {name=l11 lab=tb}
C {lab_pin.sym} 820 100 0 1 {name=l12 lab=vss}
C {nfet.sym} 1200 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=20 m=1}
T {20 fins: 1 uA per fin, weak inversion for a stage gain near 5} 1240 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 70 0 1 {name=l13 lab=bp}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=an}
C {lab_pin.sym} 1220 130 0 1 {name=l15 lab=tb}
C {lab_pin.sym} 1220 100 0 1 {name=l16 lab=vss}
C {nfet.sym} 1600 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=20 m=1}
T {20 fins: 1 uA per fin, weak inversion for a stage gain near 5} 1640 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 70 0 1 {name=l17 lab=cn}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 1620 130 0 1 {name=l19 lab=tc}
C {lab_pin.sym} 1620 100 0 1 {name=l20 lab=vss}
C {nfet.sym} 2000 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=20 m=1}
T {20 fins: 1 uA per fin, weak inversion for a stage gain near 5} 2040 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 70 0 1 {name=l21 lab=cp}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 2020 130 0 1 {name=l23 lab=tc}
C {lab_pin.sym} 2020 100 0 1 {name=l24 lab=vss}
C {nfet.sym} 0 350 0 0 {name=N7 model=nmos_lvt l=20n nfin=24 m=1}
T {24 fins: 50 uA each at balance, high gm/Id for loop gain} 40 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 320 0 1 {name=l25 lab=outp}
C {lab_pin.sym} -20 350 0 0 {name=l26 lab=fp}
C {lab_pin.sym} 20 380 0 1 {name=l27 lab=ts}
C {lab_pin.sym} 20 350 0 1 {name=l28 lab=vss}
C {nfet.sym} 400 350 0 0 {name=N8 model=nmos_lvt l=20n nfin=24 m=1}
T {24 fins: 50 uA each at balance, high gm/Id for loop gain} 440 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 320 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 380 350 0 0 {name=l30 lab=fn}
C {lab_pin.sym} 420 380 0 1 {name=l31 lab=ts}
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
C {nfet.sym} 2000 350 0 0 {name=N12 model=nmos_lvt l=20n nfin=20 m=1}
T {20 fins: 100 uA, 50 uA from each gain-stage input} 2040 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 320 0 1 {name=l45 lab=ts}
C {lab_pin.sym} 1980 350 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 2020 380 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 350 0 1 {name=l48 lab=vss}
C {res.sym} 0 600 0 0 {name=R1 value=13.5k}
T {13.5k: 0.27 V drop at 20 uA per side} 40 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l50 lab=an}
C {res.sym} 400 600 0 0 {name=R2 value=13.5k}
T {13.5k: 0.27 V drop at 20 uA per side} 440 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 400 630 0 1 {name=l52 lab=ap}
C {res.sym} 800 600 0 0 {name=R3 value=13.5k}
T {13.5k: 0.27 V drop at 20 uA per side} 840 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 800 630 0 1 {name=l54 lab=bn}
C {res.sym} 1200 600 0 0 {name=R4 value=13.5k}
T {13.5k: 0.27 V drop at 20 uA per side} 1240 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1200 630 0 1 {name=l56 lab=bp}
C {res.sym} 1600 600 0 0 {name=R5 value=13.5k}
T {13.5k: 0.27 V drop at 20 uA per side} 1640 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1600 630 0 1 {name=l58 lab=cn}
C {res.sym} 2000 600 0 0 {name=R6 value=13.5k}
T {13.5k: 0.27 V drop at 20 uA per side} 2040 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2000 630 0 1 {name=l60 lab=cp}
C {res.sym} 0 850 0 0 {name=R7 value=100meg}
T {100 Mohm, ideal pre-layout: with C1 and C2 puts the loop corner at 1.7 kHz (tt)} 40 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 820 0 1 {name=l61 lab=cp}
C {lab_pin.sym} 0 880 0 1 {name=l62 lab=fp}
C {res.sym} 400 850 0 0 {name=R8 value=100meg}
T {100 Mohm, ideal pre-layout: with C1 and C2 puts the loop corner at 1.7 kHz (tt)} 440 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 820 0 1 {name=l63 lab=cn}
C {lab_pin.sym} 400 880 0 1 {name=l64 lab=fn}
C {cap.sym} 800 850 0 0 {name=C1 value=88p}
T {88 pF, ideal pre-layout: keeps the ff corner below 4 kHz} 840 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 820 0 1 {name=l65 lab=fp}
C {lab_pin.sym} 800 880 0 1 {name=l66 lab=vss}
C {cap.sym} 1200 850 0 0 {name=C2 value=88p}
T {88 pF, ideal pre-layout: keeps the ff corner below 4 kHz} 1240 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 820 0 1 {name=l67 lab=fn}
C {lab_pin.sym} 1200 880 0 1 {name=l68 lab=vss}
C {wire.sym} 1600 850 0 0 {name=CW1 um=0}
C {lab_pin.sym} 1600 820 0 1 {name=l69 lab=senp}
C {lab_pin.sym} 1600 880 0 1 {name=l70 lab=vss}
C {wire.sym} 2000 850 0 0 {name=CW2 um=0}
C {lab_pin.sym} 2000 820 0 1 {name=l71 lab=senn}
C {lab_pin.sym} 2000 880 0 1 {name=l72 lab=vss}
C {wire.sym} 0 1100 0 0 {name=CW3 um=0}
C {lab_pin.sym} 0 1070 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 0 1130 0 1 {name=l74 lab=vss}
C {wire.sym} 400 1100 0 0 {name=CW4 um=0}
C {lab_pin.sym} 400 1070 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 400 1130 0 1 {name=l76 lab=vss}
C {wire.sym} 800 1100 0 0 {name=CW5 um=0}
C {lab_pin.sym} 800 1070 0 1 {name=l77 lab=an}
C {lab_pin.sym} 800 1130 0 1 {name=l78 lab=vss}
C {wire.sym} 1200 1100 0 0 {name=CW6 um=0}
C {lab_pin.sym} 1200 1070 0 1 {name=l79 lab=ap}
C {lab_pin.sym} 1200 1130 0 1 {name=l80 lab=vss}
C {wire.sym} 1600 1100 0 0 {name=CW7 um=0}
C {lab_pin.sym} 1600 1070 0 1 {name=l81 lab=bn}
C {lab_pin.sym} 1600 1130 0 1 {name=l82 lab=vss}
C {wire.sym} 2000 1100 0 0 {name=CW8 um=0}
C {lab_pin.sym} 2000 1070 0 1 {name=l83 lab=bp}
C {lab_pin.sym} 2000 1130 0 1 {name=l84 lab=vss}
C {wire.sym} 0 1350 0 0 {name=CW9 um=0}
C {lab_pin.sym} 0 1320 0 1 {name=l85 lab=cn}
C {lab_pin.sym} 0 1380 0 1 {name=l86 lab=vss}
C {wire.sym} 400 1350 0 0 {name=CW10 um=0}
C {lab_pin.sym} 400 1320 0 1 {name=l87 lab=cp}
C {lab_pin.sym} 400 1380 0 1 {name=l88 lab=vss}
C {wire.sym} 800 1350 0 0 {name=CW11 um=0}
C {lab_pin.sym} 800 1320 0 1 {name=l89 lab=fp}
C {lab_pin.sym} 800 1380 0 1 {name=l90 lab=vss}
C {wire.sym} 1200 1350 0 0 {name=CW12 um=0}
C {lab_pin.sym} 1200 1320 0 1 {name=l91 lab=fn}
C {lab_pin.sym} 1200 1380 0 1 {name=l92 lab=vss}
C {wire.sym} 1600 1350 0 0 {name=CW13 um=0}
C {lab_pin.sym} 1600 1320 0 1 {name=l93 lab=ta}
C {lab_pin.sym} 1600 1380 0 1 {name=l94 lab=vss}
C {wire.sym} 2000 1350 0 0 {name=CW14 um=0}
C {lab_pin.sym} 2000 1320 0 1 {name=l95 lab=tb}
C {lab_pin.sym} 2000 1380 0 1 {name=l96 lab=vss}
C {wire.sym} 0 1600 0 0 {name=CW15 um=0}
C {lab_pin.sym} 0 1570 0 1 {name=l97 lab=tc}
C {lab_pin.sym} 0 1630 0 1 {name=l98 lab=vss}
C {wire.sym} 400 1600 0 0 {name=CW16 um=0}
C {lab_pin.sym} 400 1570 0 1 {name=l99 lab=ts}
C {lab_pin.sym} 400 1630 0 1 {name=l100 lab=vss}
C {wire.sym} 800 1600 0 0 {name=CW17 um=0}
C {lab_pin.sym} 800 1570 0 1 {name=l101 lab=nb}
C {lab_pin.sym} 800 1630 0 1 {name=l102 lab=vss}
T {Offset cancellation loop after 'Design of 15 Gb/s inductorless limiting amplifier with RSSI and LOS indication in 65nm CMOS'} 0 -620 0 0 0.2 0.2 {}
T {(High Technology Letters, 2014), section 2.3. Three resistor-loaded stages stand in for DA3 and lift the loop gain above 20 at ss,} 0 -660 0 0 0.2 0.2 {}
T {because the subtracting pair alone gives about 0.2 into the CTLE load. A positive senp - senn raises fp and pulls current from outp.} 0 -700 0 0 0.2 0.2 {}
