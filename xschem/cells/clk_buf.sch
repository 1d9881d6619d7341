v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckinp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckinn}
C {opin.sym} -400 80 0 0 {name=p3 lab=ck0}
C {opin.sym} -400 120 0 0 {name=p4 lab=ck180}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {cap.sym} 0 0 0 0 {name=C1 value=10f}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ckinp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ap}
T {10 fF: several times the receiver gate, small so the bias settles fast} 30 40 0 0 0.15 0.15 {}
C {res.sym} 100 0 0 0 {name=R1 value=20k}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=bp}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=ap}
T {20k: trip-point bias, settles with 10 fF in under 0.5 ns at ss} 130 40 0 0 0.15 0.15 {}
C {pfet.sym} 250 0 0 0 {name=N1pp model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=bp}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=ap}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=vdd}
T {4 fins: matches nfet for a mid-rail trip} 280 40 0 0 0.15 0.15 {}
C {nfet.sym} 250 120 0 0 {name=N1pn model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 270 90 0 1 {name=l9 lab=bp}
C {lab_pin.sym} 230 120 0 0 {name=l10 lab=ap}
C {lab_pin.sym} 270 150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 270 120 0 1 {name=l12 lab=vss}
T {4 fins: equal to pfet, trip near 0.34 V} 280 160 0 0 0.15 0.15 {}
C {pfet.sym} 500 0 0 0 {name=N2pp model=pmos_lvt l=20n nfin=9 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=cp}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=vdd}
T {9 fins: one over the nfet, so ck0 rests high at dc with little duty skew} 530 40 0 0 0.15 0.15 {}
C {nfet.sym} 500 120 0 0 {name=N2pn model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 520 90 0 1 {name=l17 lab=cp}
C {lab_pin.sym} 480 120 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 520 150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 120 0 1 {name=l20 lab=vss}
T {8 fins: fanout of about 3 into stage 3} 530 160 0 0 0.15 0.15 {}
C {pfet.sym} 750 0 0 0 {name=N3pp model=pmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 770 -30 0 1 {name=l21 lab=dp}
C {lab_pin.sym} 730 0 0 0 {name=l22 lab=cp}
C {lab_pin.sym} 770 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 770 0 0 1 {name=l24 lab=vdd}
T {24 fins: fanout of about 4 into the driver} 780 40 0 0 0.15 0.15 {}
C {nfet.sym} 750 120 0 0 {name=N3pn model=nmos_lvt l=20n nfin=20 m=1}
C {lab_pin.sym} 770 90 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 730 120 0 0 {name=l26 lab=cp}
C {lab_pin.sym} 770 150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 770 120 0 1 {name=l28 lab=vss}
T {20 fins: weaker than the pfet to match its edges} 780 160 0 0 0.15 0.15 {}
C {pfet.sym} 1000 0 0 0 {name=N4pp model=pmos_lvt l=20n nfin=96 m=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l29 lab=ck0}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=dp}
C {lab_pin.sym} 1020 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=vdd}
T {96 fins: full swing at ss with doubled wires, 28 ps edges} 1030 40 0 0 0.15 0.15 {}
C {nfet.sym} 1000 120 0 0 {name=N4pn model=nmos_lvt l=20n nfin=72 m=1}
C {lab_pin.sym} 1020 90 0 1 {name=l33 lab=ck0}
C {lab_pin.sym} 980 120 0 0 {name=l34 lab=dp}
C {lab_pin.sym} 1020 150 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 120 0 1 {name=l36 lab=vss}
T {72 fins: pull-down edge equal to the pfet's} 1030 160 0 0 0.15 0.15 {}
C {cap.sym} 0 700 0 0 {name=C2 value=10f}
C {lab_pin.sym} 0 670 0 0 {name=l37 lab=ckinn}
C {lab_pin.sym} 0 730 0 0 {name=l38 lab=an}
T {10 fF: several times the receiver gate, small so the bias settles fast} 30 740 0 0 0.15 0.15 {}
C {res.sym} 100 700 0 0 {name=R2 value=20k}
C {lab_pin.sym} 100 670 0 0 {name=l39 lab=bn}
C {lab_pin.sym} 100 730 0 0 {name=l40 lab=an}
T {20k: trip-point bias, settles with 10 fF in under 0.5 ns at ss} 130 740 0 0 0.15 0.15 {}
C {pfet.sym} 250 700 0 0 {name=N1np model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 270 670 0 1 {name=l41 lab=bn}
C {lab_pin.sym} 230 700 0 0 {name=l42 lab=an}
C {lab_pin.sym} 270 730 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 270 700 0 1 {name=l44 lab=vdd}
T {4 fins: matches nfet for a mid-rail trip} 280 740 0 0 0.15 0.15 {}
C {nfet.sym} 250 820 0 0 {name=N1nn model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 270 790 0 1 {name=l45 lab=bn}
C {lab_pin.sym} 230 820 0 0 {name=l46 lab=an}
C {lab_pin.sym} 270 850 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 270 820 0 1 {name=l48 lab=vss}
T {4 fins: equal to pfet, trip near 0.34 V} 280 860 0 0 0.15 0.15 {}
C {pfet.sym} 500 700 0 0 {name=N2np model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 520 670 0 1 {name=l49 lab=cn}
C {lab_pin.sym} 480 700 0 0 {name=l50 lab=bn}
C {lab_pin.sym} 520 730 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 520 700 0 1 {name=l52 lab=vdd}
T {8 fins: fanout of about 3 into stage 3} 530 740 0 0 0.15 0.15 {}
C {nfet.sym} 500 820 0 0 {name=N2nn model=nmos_lvt l=20n nfin=9 m=1}
C {lab_pin.sym} 520 790 0 1 {name=l53 lab=cn}
C {lab_pin.sym} 480 820 0 0 {name=l54 lab=bn}
C {lab_pin.sym} 520 850 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 820 0 1 {name=l56 lab=vss}
T {9 fins: one over the pfet, so ck180 rests low at dc with little duty skew} 530 860 0 0 0.15 0.15 {}
C {pfet.sym} 750 700 0 0 {name=N3np model=pmos_lvt l=20n nfin=24 m=1}
C {lab_pin.sym} 770 670 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 730 700 0 0 {name=l58 lab=cn}
C {lab_pin.sym} 770 730 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 770 700 0 1 {name=l60 lab=vdd}
T {24 fins: fanout of about 4 into the driver} 780 740 0 0 0.15 0.15 {}
C {nfet.sym} 750 820 0 0 {name=N3nn model=nmos_lvt l=20n nfin=20 m=1}
C {lab_pin.sym} 770 790 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 730 820 0 0 {name=l62 lab=cn}
C {lab_pin.sym} 770 850 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 770 820 0 1 {name=l64 lab=vss}
T {20 fins: weaker than the pfet to match its edges} 780 860 0 0 0.15 0.15 {}
C {pfet.sym} 1000 700 0 0 {name=N4np model=pmos_lvt l=20n nfin=96 m=1}
C {lab_pin.sym} 1020 670 0 1 {name=l65 lab=ck180}
C {lab_pin.sym} 980 700 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 1020 730 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 700 0 1 {name=l68 lab=vdd}
T {96 fins: full swing at ss with doubled wires, 28 ps edges} 1030 740 0 0 0.15 0.15 {}
C {nfet.sym} 1000 820 0 0 {name=N4nn model=nmos_lvt l=20n nfin=72 m=1}
C {lab_pin.sym} 1020 790 0 1 {name=l69 lab=ck180}
C {lab_pin.sym} 980 820 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 1020 850 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1020 820 0 1 {name=l72 lab=vss}
T {72 fins: pull-down edge equal to the pfet's} 1030 860 0 0 0.15 0.15 {}
C {pfet.sym} 250 1500 0 0 {name=N5p model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 270 1470 0 1 {name=l73 lab=cn}
C {lab_pin.sym} 230 1500 0 0 {name=l74 lab=cp}
C {lab_pin.sym} 270 1530 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 270 1500 0 1 {name=l76 lab=vdd}
T {1 fin: weak, so the pair cannot latch} 280 1540 0 0 0.15 0.15 {}
C {nfet.sym} 250 1620 0 0 {name=N5n model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 270 1590 0 1 {name=l77 lab=cn}
C {lab_pin.sym} 230 1620 0 0 {name=l78 lab=cp}
C {lab_pin.sym} 270 1650 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 270 1620 0 1 {name=l80 lab=vss}
T {1 fin: pulls the phases apart, far weaker than stage 2} 280 1660 0 0 0.15 0.15 {}
C {pfet.sym} 500 1500 0 0 {name=N6p model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 520 1470 0 1 {name=l81 lab=cp}
C {lab_pin.sym} 480 1500 0 0 {name=l82 lab=cn}
C {lab_pin.sym} 520 1530 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 520 1500 0 1 {name=l84 lab=vdd}
T {1 fin: mirror of the other coupling inverter} 530 1540 0 0 0.15 0.15 {}
C {nfet.sym} 500 1620 0 0 {name=N6n model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 520 1590 0 1 {name=l85 lab=cp}
C {lab_pin.sym} 480 1620 0 0 {name=l86 lab=cn}
C {lab_pin.sym} 520 1650 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 520 1620 0 1 {name=l88 lab=vss}
T {1 fin: mirror of the other coupling inverter} 530 1660 0 0 0.15 0.15 {}
C {wire.sym} 1300 1500 0 0 {name=CW1 um=20}
C {lab_pin.sym} 1300 1470 0 0 {name=l89 lab=ckinp}
C {lab_pin.sym} 1300 1530 0 0 {name=l90 lab=vss}
T {pad to receiver} 1330 1540 0 0 0.15 0.15 {}
C {wire.sym} 1450 1500 0 0 {name=CW2 um=20}
C {lab_pin.sym} 1450 1470 0 0 {name=l91 lab=ckinn}
C {lab_pin.sym} 1450 1530 0 0 {name=l92 lab=vss}
T {pad to receiver} 1480 1540 0 0 0.15 0.15 {}
C {wire.sym} 1600 1500 0 0 {name=CW3 um=0}
C {lab_pin.sym} 1600 1470 0 0 {name=l93 lab=ap}
C {lab_pin.sym} 1600 1530 0 0 {name=l94 lab=vss}
T {local net} 1630 1540 0 0 0.15 0.15 {}
C {wire.sym} 1750 1500 0 0 {name=CW4 um=0}
C {lab_pin.sym} 1750 1470 0 0 {name=l95 lab=an}
C {lab_pin.sym} 1750 1530 0 0 {name=l96 lab=vss}
T {local net} 1780 1540 0 0 0.15 0.15 {}
C {wire.sym} 1900 1500 0 0 {name=CW5 um=0}
C {lab_pin.sym} 1900 1470 0 0 {name=l97 lab=bp}
C {lab_pin.sym} 1900 1530 0 0 {name=l98 lab=vss}
T {local net} 1930 1540 0 0 0.15 0.15 {}
C {wire.sym} 2050 1500 0 0 {name=CW6 um=0}
C {lab_pin.sym} 2050 1470 0 0 {name=l99 lab=bn}
C {lab_pin.sym} 2050 1530 0 0 {name=l100 lab=vss}
T {local net} 2080 1540 0 0 0.15 0.15 {}
C {wire.sym} 1300 1700 0 0 {name=CW7 um=2}
C {lab_pin.sym} 1300 1670 0 0 {name=l101 lab=cp}
C {lab_pin.sym} 1300 1730 0 0 {name=l102 lab=vss}
T {coupling pair spans both chains} 1330 1740 0 0 0.15 0.15 {}
C {wire.sym} 1450 1700 0 0 {name=CW8 um=2}
C {lab_pin.sym} 1450 1670 0 0 {name=l103 lab=cn}
C {lab_pin.sym} 1450 1730 0 0 {name=l104 lab=vss}
T {coupling pair spans both chains} 1480 1740 0 0 0.15 0.15 {}
C {wire.sym} 1600 1700 0 0 {name=CW9 um=0}
C {lab_pin.sym} 1600 1670 0 0 {name=l105 lab=dp}
C {lab_pin.sym} 1600 1730 0 0 {name=l106 lab=vss}
T {local net} 1630 1740 0 0 0.15 0.15 {}
C {wire.sym} 1750 1700 0 0 {name=CW10 um=0}
C {lab_pin.sym} 1750 1670 0 0 {name=l107 lab=dn}
C {lab_pin.sym} 1750 1730 0 0 {name=l108 lab=vss}
T {local net} 1780 1740 0 0 0.15 0.15 {}
C {wire.sym} 1900 1700 0 0 {name=CW11 um=100}
C {lab_pin.sym} 1900 1670 0 0 {name=l109 lab=ck0}
C {lab_pin.sym} 1900 1730 0 0 {name=l110 lab=vss}
T {route to slicers, demuxes and divider} 1930 1740 0 0 0.15 0.15 {}
C {wire.sym} 2050 1700 0 0 {name=CW12 um=100}
C {lab_pin.sym} 2050 1670 0 0 {name=l111 lab=ck180}
C {lab_pin.sym} 2050 1730 0 0 {name=l112 lab=vss}
T {route to slicers, demuxes and divider} 2080 1740 0 0 0.15 0.15 {}
