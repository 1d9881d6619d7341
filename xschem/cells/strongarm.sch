v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=refp}
C {ipin.sym} 0 -480 0 0 {name=p4 lab=refn}
C {ipin.sym} 0 -440 0 0 {name=p5 lab=ck}
C {opin.sym} 100 -400 0 0 {name=p6 lab=qp}
C {opin.sym} 100 -360 0 0 {name=p7 lab=qn}
C {iopin.sym} 0 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p9 lab=vss}
C {nfet.sym} 300 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=16 m=1}
T {16 fins: sinks both pairs, sets ck to latch 24 ps at tt} 260 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
C {nfet.sym} 560 0 0 0 {name=Ninp model=nmos_lvt l=20n nfin=8 m=1}
T {8 fins: gm for 15 mV overdrive, kickback 2.5 mV at 200 ohm} 520 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 580 -30 0 1 {name=l6 lab=xn}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
C {nfet.sym} 820 0 0 0 {name=Ninn model=nmos_lvt l=20n nfin=8 m=1}
T {8 fins: matches Ninp} 780 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 840 -30 0 1 {name=l10 lab=xp}
C {lab_pin.sym} 840 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 840 0 0 1 {name=l12 lab=vss}
C {nfet.sym} 1080 0 0 0 {name=Nrefp model=nmos_lvt l=20n nfin=8 m=1}
T {8 fins: same as data pair so a reference of V shifts the threshold by V} 1040 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=refp}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=xp}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
C {nfet.sym} 1340 0 0 0 {name=Nrefn model=nmos_lvt l=20n nfin=8 m=1}
T {8 fins: matches Nrefp, cross-connected to subtract} 1300 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 0 0 0 {name=l17 lab=refn}
C {lab_pin.sym} 1360 -30 0 1 {name=l18 lab=xn}
C {lab_pin.sym} 1360 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1360 0 0 1 {name=l20 lab=vss}
C {nfet.sym} 1600 0 0 0 {name=Nlatchn model=nmos_lvt l=20n nfin=8 m=1}
T {8 fins: regeneration gm against the sr latch input load} 1560 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1620 -30 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=xn}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {nfet.sym} 1860 0 0 0 {name=Nlatchp model=nmos_lvt l=20n nfin=8 m=1}
T {8 fins: matches Nlatchn} 1820 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1840 0 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1880 -30 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 1880 30 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 1880 0 0 1 {name=l28 lab=vss}
C {pfet.sym} 300 200 0 0 {name=Nloadn model=pmos_lvt l=20n nfin=4 m=1}
T {4 fins: restores the winning side, kept small for speed} 260 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 320 170 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=vdd}
C {pfet.sym} 560 200 0 0 {name=Nloadp model=pmos_lvt l=20n nfin=4 m=1}
T {4 fins: matches Nloadn} 520 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 200 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 580 170 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 580 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 200 0 1 {name=l36 lab=vdd}
C {pfet.sym} 820 200 0 0 {name=Nresetoutn model=pmos_lvt l=20n nfin=4 m=1}
T {4 fins: 2 fins left 5 mV of history at ss, so widened} 780 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 200 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 840 170 0 1 {name=l38 lab=outn}
C {lab_pin.sym} 840 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 840 200 0 1 {name=l40 lab=vdd}
C {pfet.sym} 1080 200 0 0 {name=Nresetoutp model=pmos_lvt l=20n nfin=4 m=1}
T {4 fins: matches Nresetoutn} 1040 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 200 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 1100 170 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 1100 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1100 200 0 1 {name=l44 lab=vdd}
C {pfet.sym} 1340 200 0 0 {name=Nresetxn model=pmos_lvt l=20n nfin=3 m=1}
T {3 fins: clears xn within the low phase} 1300 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 200 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 1360 170 0 1 {name=l46 lab=xn}
C {lab_pin.sym} 1360 230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1360 200 0 1 {name=l48 lab=vdd}
C {pfet.sym} 1600 200 0 0 {name=Nresetxp model=pmos_lvt l=20n nfin=3 m=1}
T {3 fins: matches Nresetxn} 1560 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1580 200 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 1620 170 0 1 {name=l50 lab=xp}
C {lab_pin.sym} 1620 230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l52 lab=vdd}
C {pfet.sym} 1860 200 0 0 {name=Nsetinvp model=pmos_lvt l=20n nfin=14 m=1}
T {14 fins: skewed high so set rises early as outn falls} 1820 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1840 200 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 1880 170 0 1 {name=l54 lab=set}
C {lab_pin.sym} 1880 230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1880 200 0 1 {name=l56 lab=vdd}
C {nfet.sym} 300 400 0 0 {name=Nsetinvn model=nmos_lvt l=20n nfin=6 m=1}
T {6 fins: clears set early in precharge, so its fall no longer pulls on outn at the next edge} 260 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 400 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 320 370 0 1 {name=l58 lab=set}
C {lab_pin.sym} 320 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l60 lab=vss}
C {pfet.sym} 560 400 0 0 {name=Nresetinvp model=pmos_lvt l=20n nfin=14 m=1}
T {14 fins: matches Nsetinvp} 520 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 400 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 580 370 0 1 {name=l62 lab=reset}
C {lab_pin.sym} 580 430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 580 400 0 1 {name=l64 lab=vdd}
C {nfet.sym} 820 400 0 0 {name=Nresetinvn model=nmos_lvt l=20n nfin=6 m=1}
T {6 fins: matches Nsetinvn} 780 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 400 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 840 370 0 1 {name=l66 lab=reset}
C {lab_pin.sym} 840 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 840 400 0 1 {name=l68 lab=vss}
C {pfet.sym} 1080 400 0 0 {name=Nqpup model=pmos_lvt l=20n nfin=96 m=1}
T {96 fins: raises qp into 32 fF of route, tap gates and demux at ss, 51 fF with doubled wire loads} 1040 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 400 0 0 {name=l69 lab=setb}
C {lab_pin.sym} 1100 370 0 1 {name=l70 lab=qp}
C {lab_pin.sym} 1100 430 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1100 400 0 1 {name=l72 lab=vdd}
C {nfet.sym} 1340 400 0 0 {name=Nqpdown model=nmos_lvt l=20n nfin=64 m=1}
T {64 fins: lowers qp into the same load, one stage after outp} 1300 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 400 0 0 {name=l73 lab=reset}
C {lab_pin.sym} 1360 370 0 1 {name=l74 lab=qp}
C {lab_pin.sym} 1360 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1360 400 0 1 {name=l76 lab=vss}
C {pfet.sym} 1600 400 0 0 {name=Nqnup model=pmos_lvt l=20n nfin=96 m=1}
T {96 fins: matches Nqpup} 1560 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1580 400 0 0 {name=l77 lab=resetb}
C {lab_pin.sym} 1620 370 0 1 {name=l78 lab=qn}
C {lab_pin.sym} 1620 430 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l80 lab=vdd}
C {nfet.sym} 1860 400 0 0 {name=Nqndown model=nmos_lvt l=20n nfin=64 m=1}
T {64 fins: matches Nqpdown} 1820 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1840 400 0 0 {name=l81 lab=set}
C {lab_pin.sym} 1880 370 0 1 {name=l82 lab=qn}
C {lab_pin.sym} 1880 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1880 400 0 1 {name=l84 lab=vss}
C {pfet.sym} 300 600 0 0 {name=Nkeepqpup model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: keeper, weak so the drivers overturn it} 260 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 600 0 0 {name=l85 lab=qn}
C {lab_pin.sym} 320 570 0 1 {name=l86 lab=qp}
C {lab_pin.sym} 320 630 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l88 lab=vdd}
C {nfet.sym} 560 600 0 0 {name=Nkeepqpdown model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: keeper, weak so the drivers overturn it} 520 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 600 0 0 {name=l89 lab=qn}
C {lab_pin.sym} 580 570 0 1 {name=l90 lab=qp}
C {lab_pin.sym} 580 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l92 lab=vss}
C {pfet.sym} 820 600 0 0 {name=Nkeepqnup model=pmos_lvt l=20n nfin=1 m=1}
T {1 fin: matches Nkeepqpup} 780 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 600 0 0 {name=l93 lab=qp}
C {lab_pin.sym} 840 570 0 1 {name=l94 lab=qn}
C {lab_pin.sym} 840 630 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 840 600 0 1 {name=l96 lab=vdd}
C {nfet.sym} 1080 600 0 0 {name=Nkeepqndown model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: matches Nkeepqpdown} 1040 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 600 0 0 {name=l97 lab=qp}
C {lab_pin.sym} 1100 570 0 1 {name=l98 lab=qn}
C {lab_pin.sym} 1100 630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l100 lab=vss}
C {wire.sym} 300 800 0 0 {name=CW1 um=0}
C {lab_pin.sym} 300 770 0 0 {name=l101 lab=inp}
C {lab_pin.sym} 300 830 0 0 {name=l102 lab=vss}
C {wire.sym} 420 800 0 0 {name=CW2 um=0}
C {lab_pin.sym} 420 770 0 0 {name=l103 lab=inn}
C {lab_pin.sym} 420 830 0 0 {name=l104 lab=vss}
C {wire.sym} 540 800 0 0 {name=CW3 um=0}
C {lab_pin.sym} 540 770 0 0 {name=l105 lab=refp}
C {lab_pin.sym} 540 830 0 0 {name=l106 lab=vss}
C {wire.sym} 660 800 0 0 {name=CW4 um=0}
C {lab_pin.sym} 660 770 0 0 {name=l107 lab=refn}
C {lab_pin.sym} 660 830 0 0 {name=l108 lab=vss}
C {wire.sym} 780 800 0 0 {name=CW5 um=10}
C {lab_pin.sym} 780 770 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 780 830 0 0 {name=l110 lab=vss}
C {wire.sym} 900 800 0 0 {name=CW6 um=0}
C {lab_pin.sym} 900 770 0 0 {name=l111 lab=tail}
C {lab_pin.sym} 900 830 0 0 {name=l112 lab=vss}
C {wire.sym} 1020 800 0 0 {name=CW7 um=0}
C {lab_pin.sym} 1020 770 0 0 {name=l113 lab=xn}
C {lab_pin.sym} 1020 830 0 0 {name=l114 lab=vss}
C {wire.sym} 1140 800 0 0 {name=CW8 um=0}
C {lab_pin.sym} 1140 770 0 0 {name=l115 lab=xp}
C {lab_pin.sym} 1140 830 0 0 {name=l116 lab=vss}
C {wire.sym} 1260 800 0 0 {name=CW9 um=0}
C {lab_pin.sym} 1260 770 0 0 {name=l117 lab=outn}
C {lab_pin.sym} 1260 830 0 0 {name=l118 lab=vss}
C {wire.sym} 1380 800 0 0 {name=CW10 um=0}
C {lab_pin.sym} 1380 770 0 0 {name=l119 lab=outp}
C {lab_pin.sym} 1380 830 0 0 {name=l120 lab=vss}
C {wire.sym} 1500 800 0 0 {name=CW11 um=0}
C {lab_pin.sym} 1500 770 0 0 {name=l121 lab=set}
C {lab_pin.sym} 1500 830 0 0 {name=l122 lab=vss}
C {wire.sym} 1620 800 0 0 {name=CW12 um=0}
C {lab_pin.sym} 1620 770 0 0 {name=l123 lab=reset}
C {lab_pin.sym} 1620 830 0 0 {name=l124 lab=vss}
C {wire.sym} 1740 800 0 0 {name=CW13 um=20}
C {lab_pin.sym} 1740 770 0 0 {name=l125 lab=qp}
C {lab_pin.sym} 1740 830 0 0 {name=l126 lab=vss}
C {wire.sym} 1860 800 0 0 {name=CW14 um=20}
C {lab_pin.sym} 1860 770 0 0 {name=l127 lab=qn}
C {lab_pin.sym} 1860 830 0 0 {name=l128 lab=vss}
T {ck from the clock buffer 10 um, qp and qn to summer and demux 20 um} 300 880 0 0 0.15 0.15 {}
C {pfet.sym} 300 1000 0 0 {name=Nsetbufp model=pmos_lvt l=20n nfin=8 m=1}
T {8 fins: returns setb high during precharge, no speed needed, a third of Nsetbufn} 260 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 1000 0 0 {name=l200 lab=set}
C {lab_pin.sym} 320 970 0 1 {name=l201 lab=setb}
C {lab_pin.sym} 320 1030 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 320 1000 0 1 {name=l203 lab=vdd}
C {nfet.sym} 560 1000 0 0 {name=Nsetbufn model=nmos_lvt l=20n nfin=24 m=1}
T {24 fins: skewed low so setb turns the 96-fin Nqpup on one stage after set} 520 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 1000 0 0 {name=l204 lab=set}
C {lab_pin.sym} 580 970 0 1 {name=l205 lab=setb}
C {lab_pin.sym} 580 1030 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 580 1000 0 1 {name=l207 lab=vss}
C {pfet.sym} 820 1000 0 0 {name=Nresetbufp model=pmos_lvt l=20n nfin=8 m=1}
T {8 fins: matches Nsetbufp} 780 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1000 0 0 {name=l208 lab=reset}
C {lab_pin.sym} 840 970 0 1 {name=l209 lab=resetb}
C {lab_pin.sym} 840 1030 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 840 1000 0 1 {name=l211 lab=vdd}
C {nfet.sym} 1080 1000 0 0 {name=Nresetbufn model=nmos_lvt l=20n nfin=24 m=1}
T {24 fins: matches Nsetbufn} 1040 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 1000 0 0 {name=l212 lab=reset}
C {lab_pin.sym} 1100 970 0 1 {name=l213 lab=resetb}
C {lab_pin.sym} 1100 1030 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l215 lab=vss}
C {wire.sym} 1340 1000 0 0 {name=CW15 um=0}
C {lab_pin.sym} 1340 970 0 0 {name=l216 lab=setb}
C {lab_pin.sym} 1340 1030 0 0 {name=l217 lab=vss}
C {wire.sym} 1460 1000 0 0 {name=CW16 um=0}
C {lab_pin.sym} 1460 970 0 0 {name=l218 lab=resetb}
C {lab_pin.sym} 1460 1030 0 0 {name=l219 lab=vss}
