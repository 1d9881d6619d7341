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
C {pfet.sym} 0 0 0 0 {name=N1tp model=pmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=s1p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=m1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {12 fins: tails set by the outputs' common mode} 30 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 120 0 0 {name=N1tn model=nmos_lvt l=20n nfin=12 m=1}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=s1n}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=m1}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
C {pfet.sym} 250 0 0 0 {name=N1pp model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 270 -30 0 1 {name=l9 lab=bp}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=ckinp}
C {lab_pin.sym} 270 30 0 1 {name=l11 lab=s1p}
C {lab_pin.sym} 270 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 250 120 0 0 {name=N1pn model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 270 90 0 1 {name=l13 lab=bp}
C {lab_pin.sym} 230 120 0 0 {name=l14 lab=ckinp}
C {lab_pin.sym} 270 150 0 1 {name=l15 lab=s1n}
C {lab_pin.sym} 270 120 0 1 {name=l16 lab=vss}
C {pfet.sym} 500 0 0 0 {name=N1np model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=bn}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=ckinn}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=s1p}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=vdd}
C {nfet.sym} 500 120 0 0 {name=N1nn model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 520 90 0 1 {name=l21 lab=bn}
C {lab_pin.sym} 480 120 0 0 {name=l22 lab=ckinn}
C {lab_pin.sym} 520 150 0 1 {name=l23 lab=s1n}
C {lab_pin.sym} 520 120 0 1 {name=l24 lab=vss}
C {res.sym} 750 0 0 0 {name=R1 value=20k}
C {lab_pin.sym} 750 -30 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 750 30 0 0 {name=l26 lab=m1}
T {20k: common-mode sense, far above the branch output resistance} 780 40 0 0 0.15 0.15 {}
C {res.sym} 750 120 0 0 {name=R2 value=20k}
C {lab_pin.sym} 750 90 0 0 {name=l27 lab=bn}
C {lab_pin.sym} 750 150 0 0 {name=l28 lab=m1}
C {pfet.sym} 0 350 0 0 {name=N2tp model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 20 320 0 1 {name=l29 lab=s2p}
C {lab_pin.sym} -20 350 0 0 {name=l30 lab=m2}
C {lab_pin.sym} 20 380 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l32 lab=vdd}
T {8 fins: narrow tails, so the delay moves little with the common mode of bp and bn} 30 390 0 0 0.15 0.15 {}
C {nfet.sym} 0 470 0 0 {name=N2tn model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 20 440 0 1 {name=l33 lab=s2n}
C {lab_pin.sym} -20 470 0 0 {name=l34 lab=m2}
C {lab_pin.sym} 20 500 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=l36 lab=vss}
C {pfet.sym} 250 350 0 0 {name=N2pp model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 270 320 0 1 {name=l37 lab=cp}
C {lab_pin.sym} 230 350 0 0 {name=l38 lab=bp}
C {lab_pin.sym} 270 380 0 1 {name=l39 lab=s2p}
C {lab_pin.sym} 270 350 0 1 {name=l40 lab=vdd}
C {nfet.sym} 250 470 0 0 {name=N2pn model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 270 440 0 1 {name=l41 lab=cp}
C {lab_pin.sym} 230 470 0 0 {name=l42 lab=bp}
C {lab_pin.sym} 270 500 0 1 {name=l43 lab=s2n}
C {lab_pin.sym} 270 470 0 1 {name=l44 lab=vss}
C {pfet.sym} 500 350 0 0 {name=N2np model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 520 320 0 1 {name=l45 lab=cn}
C {lab_pin.sym} 480 350 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 520 380 0 1 {name=l47 lab=s2p}
C {lab_pin.sym} 520 350 0 1 {name=l48 lab=vdd}
C {nfet.sym} 500 470 0 0 {name=N2nn model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 520 440 0 1 {name=l49 lab=cn}
C {lab_pin.sym} 480 470 0 0 {name=l50 lab=bn}
C {lab_pin.sym} 520 500 0 1 {name=l51 lab=s2n}
C {lab_pin.sym} 520 470 0 1 {name=l52 lab=vss}
C {res.sym} 750 350 0 0 {name=R3 value=20k}
C {lab_pin.sym} 750 320 0 0 {name=l53 lab=cp}
C {lab_pin.sym} 750 380 0 0 {name=l54 lab=m2}
C {res.sym} 750 470 0 0 {name=R4 value=20k}
C {lab_pin.sym} 750 440 0 0 {name=l55 lab=cn}
C {lab_pin.sym} 750 500 0 0 {name=l56 lab=m2}
C {pfet.sym} 0 700 0 0 {name=N3pp model=pmos_lvt l=20n nfin=28 m=1}
C {lab_pin.sym} 20 670 0 1 {name=l57 lab=dp}
C {lab_pin.sym} -20 700 0 0 {name=l58 lab=cp}
C {lab_pin.sym} 20 730 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l60 lab=vdd}
T {28 fins: above the nfet, so ck0 and ck180 rest low while cp and cn balance, which source stepping needs} 30 740 0 0 0.15 0.15 {}
C {nfet.sym} 0 820 0 0 {name=N3pn model=nmos_lvt l=20n nfin=20 m=1}
C {lab_pin.sym} 20 790 0 1 {name=l61 lab=dp}
C {lab_pin.sym} -20 820 0 0 {name=l62 lab=cp}
C {lab_pin.sym} 20 850 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 820 0 1 {name=l64 lab=vss}
T {20 fins: fanout of about 4 into the driver} 30 860 0 0 0.15 0.15 {}
C {pfet.sym} 250 700 0 0 {name=N4pp model=pmos_lvt l=20n nfin=96 m=1}
C {lab_pin.sym} 270 670 0 1 {name=l65 lab=ck0}
C {lab_pin.sym} 230 700 0 0 {name=l66 lab=dp}
C {lab_pin.sym} 270 730 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 270 700 0 1 {name=l68 lab=vdd}
T {96 fins: full swing at ss with doubled wires} 280 740 0 0 0.15 0.15 {}
C {nfet.sym} 250 820 0 0 {name=N4pn model=nmos_lvt l=20n nfin=72 m=1}
C {lab_pin.sym} 270 790 0 1 {name=l69 lab=ck0}
C {lab_pin.sym} 230 820 0 0 {name=l70 lab=dp}
C {lab_pin.sym} 270 850 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 270 820 0 1 {name=l72 lab=vss}
T {72 fins: pull-down edge equal to the pfet's} 280 860 0 0 0.15 0.15 {}
C {pfet.sym} 500 700 0 0 {name=N3np model=pmos_lvt l=20n nfin=28 m=1}
C {lab_pin.sym} 520 670 0 1 {name=l73 lab=dn}
C {lab_pin.sym} 480 700 0 0 {name=l74 lab=cn}
C {lab_pin.sym} 520 730 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 520 700 0 1 {name=l76 lab=vdd}
C {nfet.sym} 500 820 0 0 {name=N3nn model=nmos_lvt l=20n nfin=20 m=1}
C {lab_pin.sym} 520 790 0 1 {name=l77 lab=dn}
C {lab_pin.sym} 480 820 0 0 {name=l78 lab=cn}
C {lab_pin.sym} 520 850 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 520 820 0 1 {name=l80 lab=vss}
C {pfet.sym} 750 700 0 0 {name=N4np model=pmos_lvt l=20n nfin=96 m=1}
C {lab_pin.sym} 770 670 0 1 {name=l81 lab=ck180}
C {lab_pin.sym} 730 700 0 0 {name=l82 lab=dn}
C {lab_pin.sym} 770 730 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 770 700 0 1 {name=l84 lab=vdd}
C {nfet.sym} 750 820 0 0 {name=N4nn model=nmos_lvt l=20n nfin=72 m=1}
C {lab_pin.sym} 770 790 0 1 {name=l85 lab=ck180}
C {lab_pin.sym} 730 820 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 770 850 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 770 820 0 1 {name=l88 lab=vss}
C {pfet.sym} 0 1050 0 0 {name=N5p model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1020 0 1 {name=l89 lab=cn}
C {lab_pin.sym} -20 1050 0 0 {name=l90 lab=cp}
C {lab_pin.sym} 20 1080 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1050 0 1 {name=l92 lab=vdd}
T {1 fin: weak, so the pair cannot latch} 30 1090 0 0 0.15 0.15 {}
C {nfet.sym} 0 1170 0 0 {name=N5n model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1140 0 1 {name=l93 lab=cn}
C {lab_pin.sym} -20 1170 0 0 {name=l94 lab=cp}
C {lab_pin.sym} 20 1200 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 1170 0 1 {name=l96 lab=vss}
C {pfet.sym} 250 1050 0 0 {name=N6p model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 270 1020 0 1 {name=l97 lab=cp}
C {lab_pin.sym} 230 1050 0 0 {name=l98 lab=cn}
C {lab_pin.sym} 270 1080 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 270 1050 0 1 {name=l100 lab=vdd}
C {nfet.sym} 250 1170 0 0 {name=N6n model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 270 1140 0 1 {name=l101 lab=cp}
C {lab_pin.sym} 230 1170 0 0 {name=l102 lab=cn}
C {lab_pin.sym} 270 1200 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 270 1170 0 1 {name=l104 lab=vss}
C {pfet.sym} 500 1050 0 0 {name=N7p model=pmos_lvt l=20n nfin=72 m=1}
C {lab_pin.sym} 520 1020 0 1 {name=l105 lab=spare}
C {lab_pin.sym} 480 1050 0 0 {name=l106 lab=ck180}
C {lab_pin.sym} 520 1080 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 520 1050 0 1 {name=l108 lab=vdd}
T {72 fins each: ck180 drives 72 fins fewer of slicer and flop gates than ck0} 530 1090 0 0 0.15 0.15 {}
C {nfet.sym} 500 1170 0 0 {name=N7n model=nmos_lvt l=20n nfin=72 m=1}
C {lab_pin.sym} 520 1140 0 1 {name=l109 lab=spare}
C {lab_pin.sym} 480 1170 0 0 {name=l110 lab=ck180}
C {lab_pin.sym} 520 1200 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 520 1170 0 1 {name=l112 lab=vss}
T {an inverter with its output open, because gate-only devices stalled source stepping in the dfe bench} 530 1210 0 0 0.15 0.15 {}
C {wire.sym} 1300 1500 0 0 {name=CW1 um=20}
C {lab_pin.sym} 1300 1470 0 0 {name=l113 lab=ckinp}
C {lab_pin.sym} 1300 1530 0 0 {name=l114 lab=vss}
T {pad to receiver} 1330 1540 0 0 0.15 0.15 {}
C {wire.sym} 1450 1500 0 0 {name=CW2 um=20}
C {lab_pin.sym} 1450 1470 0 0 {name=l115 lab=ckinn}
C {lab_pin.sym} 1450 1530 0 0 {name=l116 lab=vss}
T {pad to receiver} 1480 1540 0 0 0.15 0.15 {}
C {wire.sym} 1600 1500 0 0 {name=CW3 um=0}
C {lab_pin.sym} 1600 1470 0 0 {name=l117 lab=bp}
C {lab_pin.sym} 1600 1530 0 0 {name=l118 lab=vss}
T {local net} 1630 1540 0 0 0.15 0.15 {}
C {wire.sym} 1750 1500 0 0 {name=CW4 um=0}
C {lab_pin.sym} 1750 1470 0 0 {name=l119 lab=bn}
C {lab_pin.sym} 1750 1530 0 0 {name=l120 lab=vss}
T {local net} 1780 1540 0 0 0.15 0.15 {}
C {wire.sym} 1900 1500 0 0 {name=CW5 um=0}
C {lab_pin.sym} 1900 1470 0 0 {name=l121 lab=s1p}
C {lab_pin.sym} 1900 1530 0 0 {name=l122 lab=vss}
T {local net} 1930 1540 0 0 0.15 0.15 {}
C {wire.sym} 2050 1500 0 0 {name=CW6 um=0}
C {lab_pin.sym} 2050 1470 0 0 {name=l123 lab=s1n}
C {lab_pin.sym} 2050 1530 0 0 {name=l124 lab=vss}
T {local net} 2080 1540 0 0 0.15 0.15 {}
C {wire.sym} 1300 1700 0 0 {name=CW7 um=2}
C {lab_pin.sym} 1300 1670 0 0 {name=l125 lab=cp}
C {lab_pin.sym} 1300 1730 0 0 {name=l126 lab=vss}
T {coupling pair spans both chains} 1330 1740 0 0 0.15 0.15 {}
C {wire.sym} 1450 1700 0 0 {name=CW8 um=2}
C {lab_pin.sym} 1450 1670 0 0 {name=l127 lab=cn}
C {lab_pin.sym} 1450 1730 0 0 {name=l128 lab=vss}
T {coupling pair spans both chains} 1480 1740 0 0 0.15 0.15 {}
C {wire.sym} 1600 1700 0 0 {name=CW9 um=0}
C {lab_pin.sym} 1600 1670 0 0 {name=l129 lab=dp}
C {lab_pin.sym} 1600 1730 0 0 {name=l130 lab=vss}
T {local net} 1630 1740 0 0 0.15 0.15 {}
C {wire.sym} 1750 1700 0 0 {name=CW10 um=0}
C {lab_pin.sym} 1750 1670 0 0 {name=l131 lab=dn}
C {lab_pin.sym} 1750 1730 0 0 {name=l132 lab=vss}
T {local net} 1780 1740 0 0 0.15 0.15 {}
C {wire.sym} 1900 1700 0 0 {name=CW11 um=100}
C {lab_pin.sym} 1900 1670 0 0 {name=l133 lab=ck0}
C {lab_pin.sym} 1900 1730 0 0 {name=l134 lab=vss}
T {route to slicers, demuxes and divider} 1930 1740 0 0 0.15 0.15 {}
C {wire.sym} 2050 1700 0 0 {name=CW12 um=100}
C {lab_pin.sym} 2050 1670 0 0 {name=l135 lab=ck180}
C {lab_pin.sym} 2050 1730 0 0 {name=l136 lab=vss}
T {route to slicers, demuxes and divider} 2080 1740 0 0 0.15 0.15 {}
C {wire.sym} 1300 1900 0 0 {name=CW13 um=0}
C {lab_pin.sym} 1300 1870 0 0 {name=l137 lab=s2p}
C {lab_pin.sym} 1300 1930 0 0 {name=l138 lab=vss}
T {local net} 1330 1940 0 0 0.15 0.15 {}
C {wire.sym} 1450 1900 0 0 {name=CW14 um=0}
C {lab_pin.sym} 1450 1870 0 0 {name=l139 lab=s2n}
C {lab_pin.sym} 1450 1930 0 0 {name=l140 lab=vss}
T {local net} 1480 1940 0 0 0.15 0.15 {}
C {wire.sym} 1600 1900 0 0 {name=CW15 um=0}
C {lab_pin.sym} 1600 1870 0 0 {name=l141 lab=spare}
C {lab_pin.sym} 1600 1930 0 0 {name=l142 lab=vss}
T {local net} 1630 1940 0 0 0.15 0.15 {}
