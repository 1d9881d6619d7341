v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vbg}
C {opin.sym} -400 40 0 0 {name=p2 lab=nb_ctle}
C {opin.sym} -400 80 0 0 {name=p3 lab=nb_gain}
C {opin.sym} -400 120 0 0 {name=p4 lab=nb_doc}
C {opin.sym} -400 160 0 0 {name=p5 lab=nb_sum}
C {opin.sym} -400 200 0 0 {name=p6 lab=nb_ref}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value=40k}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=amp_bias}
T {40k: about 9 uA from vdd, so no zero-current state} 30 40 0 0 0.15 0.15 {}
C {nfet.sym} 260 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=amp_bias}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=amp_bias}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=vss}
T {2 fins: diode for the amplifier tail} 290 40 0 0 0.15 0.15 {}
C {nfet.sym} 520 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=amp_tail}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=amp_bias}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=vss}
T {2 fins: 1:1 with N1, tail at 0.14 V} 550 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 160 0 0 {name=N3 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=amp_mirror}
C {lab_pin.sym} -20 160 0 0 {name=l12 lab=vr}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=amp_tail}
C {lab_pin.sym} 20 160 0 1 {name=l14 lab=vss}
T {4 fins: moderate inversion at the 0.4 V input} 30 200 0 0 0.15 0.15 {}
C {nfet.sym} 260 160 0 0 {name=N4 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 280 130 0 1 {name=l15 lab=gate}
C {lab_pin.sym} 240 160 0 0 {name=l16 lab=vbg}
C {lab_pin.sym} 280 190 0 1 {name=l17 lab=amp_tail}
C {lab_pin.sym} 280 160 0 1 {name=l18 lab=vss}
T {4 fins: as N3} 290 200 0 0 0.15 0.15 {}
C {pfet.sym} 520 160 0 0 {name=N5 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 540 130 0 1 {name=l19 lab=amp_mirror}
C {lab_pin.sym} 500 160 0 0 {name=l20 lab=amp_mirror}
C {lab_pin.sym} 540 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 540 160 0 1 {name=l22 lab=vdd}
T {1 fin: VSG close to that of N6, small offset} 550 200 0 0 0.15 0.15 {}
C {pfet.sym} 780 160 0 0 {name=N6 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 800 130 0 1 {name=l23 lab=gate}
C {lab_pin.sym} 760 160 0 0 {name=l24 lab=amp_mirror}
C {lab_pin.sym} 800 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 800 160 0 1 {name=l26 lab=vdd}
T {1 fin: as N5} 810 200 0 0 0.15 0.15 {}
C {cap.sym} 1040 160 0 0 {name=C1 value=300f}
C {lab_pin.sym} 1040 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1040 190 0 1 {name=l28 lab=gate}
T {300f: dominant pole, vr pole stays far out} 1070 200 0 0 0.15 0.15 {}
C {pfet.sym} 0 320 0 0 {name=N7 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l29 lab=vr}
C {lab_pin.sym} -20 320 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 20 350 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l32 lab=vdd}
T {4 fins: same size as every output branch} 30 360 0 0 0.15 0.15 {}
C {res.sym} 260 320 0 0 {name=R2 value=20k}
C {lab_pin.sym} 260 290 0 1 {name=l33 lab=vr}
C {lab_pin.sym} 260 350 0 1 {name=l34 lab=vss}
T {20k: 0.40 V gives 20 uA} 290 360 0 0 0.15 0.15 {}
C {pfet.sym} 0 480 0 0 {name=N8 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 450 0 1 {name=l35 lab=nb_ctle_top}
C {lab_pin.sym} -20 480 0 0 {name=l36 lab=gate}
C {lab_pin.sym} 20 510 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l38 lab=vdd}
T {4 fins: copies the 20 uA of N7} 30 520 0 0 0.15 0.15 {}
C {res.sym} 260 480 0 0 {name=R3 value=3k}
C {lab_pin.sym} 260 450 0 1 {name=l39 lab=nb_ctle_top}
C {lab_pin.sym} 260 510 0 1 {name=l40 lab=nb_ctle}
T {3k: drops 60 mV so N8 sees the VDS of N7} 290 520 0 0 0.15 0.15 {}
C {nfet.sym} 520 480 0 0 {name=N9 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 540 450 0 1 {name=l41 lab=nb_ctle}
C {lab_pin.sym} 500 480 0 0 {name=l42 lab=nb_ctle}
C {lab_pin.sym} 540 510 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l44 lab=vss}
T {4 fins, l=20n: the lane's 20 uA reference diode} 550 520 0 0 0.15 0.15 {}
C {pfet.sym} 780 480 0 0 {name=N10 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 800 450 0 1 {name=l45 lab=nb_gain_top}
C {lab_pin.sym} 760 480 0 0 {name=l46 lab=gate}
C {lab_pin.sym} 800 510 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 800 480 0 1 {name=l48 lab=vdd}
T {2 fins: half of nb_gain, 10 uA from the vbg reference} 810 520 0 0 0.15 0.15 {}
C {res.sym} 1040 480 0 0 {name=R4 value=3k}
C {lab_pin.sym} 1040 450 0 1 {name=l49 lab=nb_gain_top}
C {lab_pin.sym} 1040 510 0 1 {name=l50 lab=nb_gain}
T {3k: drops 60 mV so N10 sees the VDS of N7 and N18 that of N19} 1070 520 0 0 0.15 0.15 {}
C {nfet.sym} 1300 480 0 0 {name=N11 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1320 450 0 1 {name=l51 lab=nb_gain}
C {lab_pin.sym} 1280 480 0 0 {name=l52 lab=nb_gain}
C {lab_pin.sym} 1320 510 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1320 480 0 1 {name=l54 lab=vss}
T {4 fins, l=20n: the lane's 20 uA reference diode} 1330 520 0 0 0.15 0.15 {}
C {pfet.sym} 0 640 0 0 {name=N12 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 610 0 1 {name=l55 lab=nb_doc_top}
C {lab_pin.sym} -20 640 0 0 {name=l56 lab=gate}
C {lab_pin.sym} 20 670 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l58 lab=vdd}
T {4 fins: copies the 20 uA of N7} 30 680 0 0 0.15 0.15 {}
C {res.sym} 260 640 0 0 {name=R5 value=3k}
C {lab_pin.sym} 260 610 0 1 {name=l59 lab=nb_doc_top}
C {lab_pin.sym} 260 670 0 1 {name=l60 lab=nb_doc}
T {3k: drops 60 mV so N12 sees the VDS of N7} 290 680 0 0 0.15 0.15 {}
C {nfet.sym} 520 640 0 0 {name=N13 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 540 610 0 1 {name=l61 lab=nb_doc}
C {lab_pin.sym} 500 640 0 0 {name=l62 lab=nb_doc}
C {lab_pin.sym} 540 670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l64 lab=vss}
T {4 fins, l=20n: the lane's 20 uA reference diode} 550 680 0 0 0.15 0.15 {}
C {pfet.sym} 780 640 0 0 {name=N14 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 800 610 0 1 {name=l65 lab=nb_sum_top}
C {lab_pin.sym} 760 640 0 0 {name=l66 lab=gate}
C {lab_pin.sym} 800 670 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 800 640 0 1 {name=l68 lab=vdd}
T {4 fins: copies the 20 uA of N7} 810 680 0 0 0.15 0.15 {}
C {res.sym} 1040 640 0 0 {name=R6 value=3k}
C {lab_pin.sym} 1040 610 0 1 {name=l69 lab=nb_sum_top}
C {lab_pin.sym} 1040 670 0 1 {name=l70 lab=nb_sum}
T {3k: drops 60 mV so N14 sees the VDS of N7} 1070 680 0 0 0.15 0.15 {}
C {nfet.sym} 1300 640 0 0 {name=N15 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1320 610 0 1 {name=l71 lab=nb_sum}
C {lab_pin.sym} 1280 640 0 0 {name=l72 lab=nb_sum}
C {lab_pin.sym} 1320 670 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1320 640 0 1 {name=l74 lab=vss}
T {4 fins, l=20n: the lane's 20 uA reference diode} 1330 680 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=N16 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 770 0 1 {name=l75 lab=nb_ref_top}
C {lab_pin.sym} -20 800 0 0 {name=l76 lab=gate}
C {lab_pin.sym} 20 830 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l78 lab=vdd}
T {2 fins: 10 uA, half of N7, for the slicer references alone} 30 840 0 0 0.15 0.15 {}
C {res.sym} 260 800 0 0 {name=R7 value=6k}
C {lab_pin.sym} 260 770 0 1 {name=l79 lab=nb_ref_top}
C {lab_pin.sym} 260 830 0 1 {name=l80 lab=nb_ref}
T {6k: drops 60 mV so N16 sees the VDS of N7} 290 840 0 0 0.15 0.15 {}
C {nfet.sym} 520 800 0 0 {name=N17 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 540 770 0 1 {name=l81 lab=nb_ref}
C {lab_pin.sym} 500 800 0 0 {name=l82 lab=nb_ref}
C {lab_pin.sym} 540 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l84 lab=vss}
T {2 fins, l=20n: the references' diode at the density of the others} 550 840 0 0 0.15 0.15 {}
C {wire.sym} 0 960 0 0 {name=CW1 um=20}
C {lab_pin.sym} 0 930 0 1 {name=l85 lab=vbg}
C {lab_pin.sym} 0 990 0 1 {name=l86 lab=vss}
T {20 um from the pad} 30 1000 0 0 0.15 0.15 {}
C {wire.sym} 260 960 0 0 {name=CW2 um=100}
C {lab_pin.sym} 260 930 0 1 {name=l87 lab=nb_ctle}
C {lab_pin.sym} 260 990 0 1 {name=l88 lab=vss}
T {100 um across the lane} 290 1000 0 0 0.15 0.15 {}
C {wire.sym} 520 960 0 0 {name=CW3 um=100}
C {lab_pin.sym} 520 930 0 1 {name=l89 lab=nb_gain}
C {lab_pin.sym} 520 990 0 1 {name=l90 lab=vss}
T {100 um across the lane} 550 1000 0 0 0.15 0.15 {}
C {wire.sym} 780 960 0 0 {name=CW4 um=100}
C {lab_pin.sym} 780 930 0 1 {name=l91 lab=nb_doc}
C {lab_pin.sym} 780 990 0 1 {name=l92 lab=vss}
T {100 um across the lane} 810 1000 0 0 0.15 0.15 {}
C {wire.sym} 1040 960 0 0 {name=CW5 um=100}
C {lab_pin.sym} 1040 930 0 1 {name=l93 lab=nb_sum}
C {lab_pin.sym} 1040 990 0 1 {name=l94 lab=vss}
T {100 um across the lane} 1070 1000 0 0 0.15 0.15 {}
C {wire.sym} 1300 960 0 0 {name=CW6 um=100}
C {lab_pin.sym} 1300 930 0 1 {name=l95 lab=nb_ref}
C {lab_pin.sym} 1300 990 0 1 {name=l96 lab=vss}
T {100 um across the lane} 1330 1000 0 0 0.15 0.15 {}
C {wire.sym} 0 1120 0 0 {name=CW7 um=0}
C {lab_pin.sym} 0 1090 0 1 {name=l97 lab=nb_ctle_top}
C {lab_pin.sym} 0 1150 0 1 {name=l98 lab=vss}
T {local net} 30 1160 0 0 0.15 0.15 {}
C {wire.sym} 260 1120 0 0 {name=CW8 um=0}
C {lab_pin.sym} 260 1090 0 1 {name=l99 lab=nb_gain_top}
C {lab_pin.sym} 260 1150 0 1 {name=l100 lab=vss}
T {local net} 290 1160 0 0 0.15 0.15 {}
C {wire.sym} 520 1120 0 0 {name=CW9 um=0}
C {lab_pin.sym} 520 1090 0 1 {name=l101 lab=nb_doc_top}
C {lab_pin.sym} 520 1150 0 1 {name=l102 lab=vss}
T {local net} 550 1160 0 0 0.15 0.15 {}
C {wire.sym} 780 1120 0 0 {name=CW10 um=0}
C {lab_pin.sym} 780 1090 0 1 {name=l103 lab=nb_sum_top}
C {lab_pin.sym} 780 1150 0 1 {name=l104 lab=vss}
T {local net} 810 1160 0 0 0.15 0.15 {}
C {wire.sym} 1040 1120 0 0 {name=CW11 um=0}
C {lab_pin.sym} 1040 1090 0 1 {name=l105 lab=nb_ref_top}
C {lab_pin.sym} 1040 1150 0 1 {name=l106 lab=vss}
T {local net} 1070 1160 0 0 0.15 0.15 {}
C {wire.sym} 1300 1120 0 0 {name=CW12 um=0}
C {lab_pin.sym} 1300 1090 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1300 1150 0 1 {name=l108 lab=vss}
T {local net} 1330 1160 0 0 0.15 0.15 {}
C {wire.sym} 0 1280 0 0 {name=CW13 um=0}
C {lab_pin.sym} 0 1250 0 1 {name=l109 lab=amp_bias}
C {lab_pin.sym} 0 1310 0 1 {name=l110 lab=vss}
T {local net} 30 1320 0 0 0.15 0.15 {}
C {wire.sym} 260 1280 0 0 {name=CW14 um=0}
C {lab_pin.sym} 260 1250 0 1 {name=l111 lab=amp_tail}
C {lab_pin.sym} 260 1310 0 1 {name=l112 lab=vss}
T {local net} 290 1320 0 0 0.15 0.15 {}
C {wire.sym} 520 1280 0 0 {name=CW15 um=0}
C {lab_pin.sym} 520 1250 0 1 {name=l113 lab=amp_mirror}
C {lab_pin.sym} 520 1310 0 1 {name=l114 lab=vss}
T {local net} 550 1320 0 0 0.15 0.15 {}
C {wire.sym} 780 1280 0 0 {name=CW16 um=0}
C {lab_pin.sym} 780 1250 0 1 {name=l115 lab=gate}
C {lab_pin.sym} 780 1310 0 1 {name=l116 lab=vss}
T {local net} 810 1320 0 0 0.15 0.15 {}
C {wire.sym} 1040 1280 0 0 {name=CW17 um=0}
C {lab_pin.sym} 1040 1250 0 1 {name=l117 lab=vr}
C {lab_pin.sym} 1040 1310 0 1 {name=l118 lab=vss}
T {local net} 1070 1320 0 0 0.15 0.15 {}
T {Constant-gm core for nb_gain. N22 at four times the fins of N21 with R8 in its source holds gm times R near constant,} 0 1420 0 0 0.2 0.2 {}
T {so the current rises where the resistors fall and where the transistors slow or heat. Only half of nb_gain comes from it,} 0 1450 0 0 0.2 0.2 {}
T {because the gain cells' tails run out of headroom at ss on a larger share. nb_ctle stays on the vbg reference for the same reason.} 0 1480 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=N18 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 1570 0 1 {name=l119 lab=nb_gain_top}
C {lab_pin.sym} -20 1600 0 0 {name=l120 lab=cgm_gate}
C {lab_pin.sym} 20 1630 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l122 lab=vdd}
T {4 fins: the other 10 uA of nb_gain, from the constant-gm core} 30 1640 0 0 0.15 0.15 {}
C {pfet.sym} 260 1600 0 0 {name=N19 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 280 1570 0 1 {name=l123 lab=cgm_gate}
C {lab_pin.sym} 240 1600 0 0 {name=l124 lab=cgm_gate}
C {lab_pin.sym} 280 1630 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 280 1600 0 1 {name=l126 lab=vdd}
T {4 fins: 2.5 uA per fin, as N18} 290 1640 0 0 0.15 0.15 {}
C {pfet.sym} 520 1600 0 0 {name=N20 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 540 1570 0 1 {name=l127 lab=cgm_diode}
C {lab_pin.sym} 500 1600 0 0 {name=l128 lab=cgm_gate}
C {lab_pin.sym} 540 1630 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 540 1600 0 1 {name=l130 lab=vdd}
T {4 fins: as N19} 550 1640 0 0 0.15 0.15 {}
C {nfet.sym} 780 1600 0 0 {name=N21 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 800 1570 0 1 {name=l131 lab=cgm_diode}
C {lab_pin.sym} 760 1600 0 0 {name=l132 lab=cgm_diode}
C {lab_pin.sym} 800 1630 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 800 1600 0 1 {name=l134 lab=vss}
T {2 fins: 5 uA per fin, the density of the gain cells' input pairs} 810 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1040 1600 0 0 {name=N22 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1060 1570 0 1 {name=l135 lab=cgm_gate}
C {lab_pin.sym} 1020 1600 0 0 {name=l136 lab=cgm_diode}
C {lab_pin.sym} 1060 1630 0 1 {name=l137 lab=cgm_source}
C {lab_pin.sym} 1060 1600 0 1 {name=l138 lab=vss}
T {8 fins: four times N21} 1070 1640 0 0 0.15 0.15 {}
C {res.sym} 1300 1600 0 0 {name=R8 value=7.3k}
C {lab_pin.sym} 1300 1570 0 1 {name=l139 lab=cgm_source}
C {lab_pin.sym} 1300 1630 0 1 {name=l140 lab=vss}
T {7.3k: 10 uA at tt} 1330 1640 0 0 0.15 0.15 {}
C {res.sym} 0 1760 0 0 {name=R9 value=200k}
C {lab_pin.sym} 0 1730 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 0 1790 0 1 {name=l142 lab=cgm_start}
T {200k: about 3.5 uA, enough for N23 to hold cgm_start low} 30 1800 0 0 0.15 0.15 {}
C {nfet.sym} 260 1760 0 0 {name=N23 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 1730 0 1 {name=l143 lab=cgm_start}
C {lab_pin.sym} 240 1760 0 0 {name=l144 lab=cgm_diode}
C {lab_pin.sym} 280 1790 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 280 1760 0 1 {name=l146 lab=vss}
T {2 fins: pulls cgm_start low once the core runs} 290 1800 0 0 0.15 0.15 {}
C {nfet.sym} 520 1760 0 0 {name=N24 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 540 1730 0 1 {name=l147 lab=cgm_gate}
C {lab_pin.sym} 500 1760 0 0 {name=l148 lab=cgm_start}
C {lab_pin.sym} 540 1790 0 1 {name=l149 lab=cgm_diode}
C {lab_pin.sym} 540 1760 0 1 {name=l150 lab=vss}
T {1 fin: pulls cgm_gate down and cgm_diode up while the core is off, so zero current is no rest state} 550 1800 0 0 0.15 0.15 {}
C {wire.sym} 0 1920 0 0 {name=CW18 um=0}
C {lab_pin.sym} 0 1890 0 1 {name=l151 lab=cgm_gate}
C {lab_pin.sym} 0 1950 0 1 {name=l152 lab=vss}
T {local net} 30 1960 0 0 0.15 0.15 {}
C {wire.sym} 260 1920 0 0 {name=CW19 um=0}
C {lab_pin.sym} 260 1890 0 1 {name=l153 lab=cgm_diode}
C {lab_pin.sym} 260 1950 0 1 {name=l154 lab=vss}
T {local net} 290 1960 0 0 0.15 0.15 {}
C {wire.sym} 520 1920 0 0 {name=CW20 um=0}
C {lab_pin.sym} 520 1890 0 1 {name=l155 lab=cgm_source}
C {lab_pin.sym} 520 1950 0 1 {name=l156 lab=vss}
T {local net} 550 1960 0 0 0.15 0.15 {}
C {wire.sym} 780 1920 0 0 {name=CW21 um=0}
C {lab_pin.sym} 780 1890 0 1 {name=l157 lab=cgm_start}
C {lab_pin.sym} 780 1950 0 1 {name=l158 lab=vss}
T {local net} 810 1960 0 0 0.15 0.15 {}
