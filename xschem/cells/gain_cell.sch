v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=inn}
C {opin.sym} 300 -220 0 0 {name=p3 lab=outp}
C {opin.sym} 300 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 -340 0 0 {name=p5 lab=nb}
C {iopin.sym} 0 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -460 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 100 0 0 {name=N1 model=nmos_lvt l=20n nfin=52 m=1}
T {52 fins: 4.6 uA per fin, gm high enough beside R5 to keep the cell gain} 40 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=an}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=tina}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {nfet.sym} 400 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=52 m=1}
T {52 fins: 4.6 uA per fin, gm high enough beside R5 to keep the cell gain} 440 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 1 {name=l5 lab=ap}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 130 0 1 {name=l7 lab=tinb}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=vss}
C {nfet.sym} 800 100 0 0 {name=N3 model=nmos_lvt l=20n nfin=27 m=14}
T {378 fins: 1.9 uA per fin for high gm/Id, so the second-stage gain near 3 multiplies the varactors} 840 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 70 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=ap}
C {lab_pin.sym} 820 130 0 1 {name=l11 lab=tout}
C {lab_pin.sym} 820 100 0 1 {name=l12 lab=vss}
C {nfet.sym} 1200 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=27 m=14}
T {378 fins: 1.9 uA per fin for high gm/Id, so the second-stage gain near 3 multiplies the varactors} 1240 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 70 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=an}
C {lab_pin.sym} 1220 130 0 1 {name=l15 lab=tout}
C {lab_pin.sym} 1220 100 0 1 {name=l16 lab=vss}
C {nfet.sym} 1600 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=28 m=1}
T {28 fins: light feedback leaves the first-stage node slowest, where the varactors act, and R6 sets its reach} 1640 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 70 0 1 {name=l17 lab=ap}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1620 130 0 1 {name=l19 lab=tfba}
C {lab_pin.sym} 1620 100 0 1 {name=l20 lab=vss}
C {nfet.sym} 2000 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=28 m=1}
T {28 fins: light feedback leaves the first-stage node slowest, where the varactors act, and R6 sets its reach} 2040 145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 70 0 1 {name=l21 lab=an}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 2020 130 0 1 {name=l23 lab=tfbb}
C {lab_pin.sym} 2020 100 0 1 {name=l24 lab=vss}
C {nfet.sym} 0 350 0 0 {name=N7 model=nmos_lvt l=20n nfin=80 m=1}
T {80 fins: gate on ap, in phase with outp, cancels about a quarter of the first-stage node} 40 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 320 0 1 {name=l25 lab=outp}
C {lab_pin.sym} -20 350 0 0 {name=l26 lab=ap}
C {lab_pin.sym} 20 380 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 20 350 0 1 {name=l28 lab=vss}
C {nfet.sym} 400 350 0 0 {name=N8 model=nmos_lvt l=20n nfin=80 m=1}
T {80 fins: opposite connection of N7, flattens C over the swing} 440 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 320 0 1 {name=l29 lab=ap}
C {lab_pin.sym} 380 350 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 420 380 0 1 {name=l31 lab=ap}
C {lab_pin.sym} 420 350 0 1 {name=l32 lab=vss}
C {nfet.sym} 800 350 0 0 {name=N9 model=nmos_lvt l=20n nfin=80 m=1}
T {80 fins: gate on an, in phase with outn, cancels about a quarter of the first-stage node} 840 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 320 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 780 350 0 0 {name=l34 lab=an}
C {lab_pin.sym} 820 380 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 820 350 0 1 {name=l36 lab=vss}
C {nfet.sym} 1200 350 0 0 {name=N10 model=nmos_lvt l=20n nfin=80 m=1}
T {80 fins: opposite connection of N9, flattens C over the swing} 1240 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 320 0 1 {name=l37 lab=an}
C {lab_pin.sym} 1180 350 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1220 380 0 1 {name=l39 lab=an}
C {lab_pin.sym} 1220 350 0 1 {name=l40 lab=vss}
C {nfet.sym} 1600 350 0 0 {name=N11 model=nmos_lvt l=20n nfin=48 m=1}
T {48 fins: 0.24 mA, one half of the split input tail} 1640 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 320 0 1 {name=l41 lab=tina}
C {lab_pin.sym} 1580 350 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1620 380 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 350 0 1 {name=l44 lab=vss}
C {nfet.sym} 2000 350 0 0 {name=N12 model=nmos_lvt l=20n nfin=35 m=8}
T {280 fins: 1.35 mA, sets I*R of 330 mV with R3 and R4} 2040 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 320 0 1 {name=l45 lab=tout}
C {lab_pin.sym} 1980 350 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 2020 380 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 350 0 1 {name=l48 lab=vss}
C {nfet.sym} 0 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=16 m=1}
T {16 fins: 80 uA, one half of the split feedback tail} 40 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=tfba}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
C {res.sym} 400 600 0 0 {name=R1 value=560}
T {560 ohm: 0.18 V drop at 0.32 mA a side, and the slow node that the varactors cancel} 440 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 400 630 0 1 {name=l54 lab=an}
C {res.sym} 800 600 0 0 {name=R2 value=560}
T {560 ohm: 0.18 V drop at 0.32 mA a side, and the slow node that the varactors cancel} 840 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 800 630 0 1 {name=l56 lab=ap}
C {res.sym} 1200 600 0 0 {name=R3 value=245}
T {245 ohm: tail current times R is 330 mV} 1240 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1200 630 0 1 {name=l58 lab=outn}
C {res.sym} 1600 600 0 0 {name=R4 value=245}
T {245 ohm: tail current times R is 330 mV} 1640 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1600 630 0 1 {name=l60 lab=outp}
C {wire.sym} 2000 600 0 0 {name=CW1 um=0}
C {lab_pin.sym} 2000 570 0 1 {name=l61 lab=inp}
C {lab_pin.sym} 2000 630 0 1 {name=l62 lab=vss}
C {wire.sym} 0 850 0 0 {name=CW2 um=0}
C {lab_pin.sym} 0 820 0 1 {name=l63 lab=inn}
C {lab_pin.sym} 0 880 0 1 {name=l64 lab=vss}
C {wire.sym} 400 850 0 0 {name=CW3 um=0}
C {lab_pin.sym} 400 820 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 400 880 0 1 {name=l66 lab=vss}
C {wire.sym} 800 850 0 0 {name=CW4 um=0}
C {lab_pin.sym} 800 820 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 800 880 0 1 {name=l68 lab=vss}
C {wire.sym} 1200 850 0 0 {name=CW5 um=0}
C {lab_pin.sym} 1200 820 0 1 {name=l69 lab=an}
C {lab_pin.sym} 1200 880 0 1 {name=l70 lab=vss}
C {wire.sym} 1600 850 0 0 {name=CW6 um=0}
C {lab_pin.sym} 1600 820 0 1 {name=l71 lab=ap}
C {lab_pin.sym} 1600 880 0 1 {name=l72 lab=vss}
C {wire.sym} 2000 850 0 0 {name=CW7 um=0}
C {lab_pin.sym} 2000 820 0 1 {name=l73 lab=tina}
C {lab_pin.sym} 2000 880 0 1 {name=l74 lab=vss}
C {wire.sym} 0 1100 0 0 {name=CW8 um=0}
C {lab_pin.sym} 0 1070 0 1 {name=l75 lab=tout}
C {lab_pin.sym} 0 1130 0 1 {name=l76 lab=vss}
C {wire.sym} 400 1100 0 0 {name=CW9 um=0}
C {lab_pin.sym} 400 1070 0 1 {name=l77 lab=tfba}
C {lab_pin.sym} 400 1130 0 1 {name=l78 lab=vss}
C {wire.sym} 800 1100 0 0 {name=CW10 um=0}
C {lab_pin.sym} 800 1070 0 1 {name=l79 lab=nb}
C {lab_pin.sym} 800 1130 0 1 {name=l80 lab=vss}
T {Second-order active feedback with negative Miller varactors, after 'Design of 15 Gb/s inductorless limiting amplifier} 0 -620 0 0 0.2 0.2 {}
T {with RSSI and LOS indication in 65nm CMOS' (High Technology Letters, 2014), section 2.1. Each varactor pair ties a first-stage} 0 -660 0 0 0.2 0.2 {}
T {node to the output in phase with it, across the second stage, whose gain near 3 makes (1 - A)C negative on the first-stage node.} 0 -700 0 0 0.2 0.2 {}
T {A large first-stage load and light feedback make that node set the cell's bandwidth, so the varactors widen it by about a third.} 0 -740 0 0 0.2 0.2 {}
T {Both pairs that carry signal current into the first-stage node have split tails with a resistor between their sources.} 0 -780 0 0 0.2 0.2 {}
T {The degenerated input pair stays linear at the second cell's input swing, and the degenerated feedback pair fades only near full output swing,} 0 -820 0 0 0.2 0.2 {}
T {where its loss of feedback offsets the compression of the output pair. An undegenerated feedback pair fades within 40 mV and made the stage expansive.} 0 -860 0 0 0.2 0.2 {}
C {nfet.sym} 400 1400 0 0 {name=N14 model=nmos_lvt l=20n nfin=48 m=1}
T {48 fins: 0.24 mA, the other half of the split input tail} 440 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1370 0 1 {name=l81 lab=tinb}
C {lab_pin.sym} 380 1400 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 420 1430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l84 lab=vss}
C {res.sym} 800 1400 0 0 {name=R5 value=200}
T {200 ohm: keeps the second cell's input pair linear at 0.18 V while costing under 2 dB of gain} 840 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1370 0 1 {name=l85 lab=tina}
C {lab_pin.sym} 800 1430 0 1 {name=l86 lab=tinb}
C {nfet.sym} 1200 1400 0 0 {name=N15 model=nmos_lvt l=20n nfin=16 m=1}
T {16 fins: 80 uA, the other half of the split feedback tail} 1240 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1370 0 1 {name=l87 lab=tfbb}
C {lab_pin.sym} 1180 1400 0 0 {name=l88 lab=nb}
C {lab_pin.sym} 1220 1430 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l90 lab=vss}
C {res.sym} 1600 1400 0 0 {name=R6 value=1k}
T {1 kohm: the feedback fades near 0.25 V of output and offsets the output pair's compression there} 1640 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1370 0 1 {name=l91 lab=tfba}
C {lab_pin.sym} 1600 1430 0 1 {name=l92 lab=tfbb}
C {wire.sym} 2000 1400 0 0 {name=CW11 um=0}
C {lab_pin.sym} 2000 1370 0 1 {name=l93 lab=tinb}
C {lab_pin.sym} 2000 1430 0 1 {name=l94 lab=vss}
C {wire.sym} 0 1650 0 0 {name=CW12 um=0}
C {lab_pin.sym} 0 1620 0 1 {name=l95 lab=tfbb}
C {lab_pin.sym} 0 1680 0 1 {name=l96 lab=vss}
