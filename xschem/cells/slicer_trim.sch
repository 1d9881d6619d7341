v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trim5}
C {ipin.sym} -400 40 0 0 {name=p2 lab=trim4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trim3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim0}
C {opin.sym} -400 240 0 0 {name=p7 lab=refp}
C {opin.sym} -400 280 0 0 {name=p8 lab=refn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=nb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value=3660.0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=refp}
T {3660 ohm: 0.6 mV per unit fin at 0.17 uA a fin, so about 2 mV a trim step at the slicer input} 40 10 0 0 0.15 0.15 {}
C {res.sym} 300 0 0 0 {name=R2 value=3660.0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=refn}
T {3660 ohm: matches R1} 340 10 0 0 0.15 0.15 {}
C {cap.sym} 150 100 0 0 {name=C1 value=200f m=1}
C {lab_pin.sym} 150 70 0 0 {name=l5 lab=refp}
C {lab_pin.sym} 150 130 0 0 {name=l6 lab=refn}
T {200 fF: holds the kickback residue at the next edge with the doubled load} 190 110 0 0 0.15 0.15 {}
C {res.sym} 600 0 0 0 {name=R3 value=6750 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l901 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l902 lab=top}
T {6750 ohm: the trim current alone puts the common mode where the threshold cell has it} 640 10 0 0 0.15 0.15 {}
C {nfet.sym} 0 300 0 0 {name=N1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=mirror}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=nb}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=vss}
T {1 fin: 5 uA copy of nb} 50 310 0 0 0.15 0.15 {}
C {pfet.sym} 300 300 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 320 270 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 280 300 0 0 {name=l12 lab=mirror}
C {lab_pin.sym} 320 330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l14 lab=vdd}
T {2 fins: pmos diode at 5 uA} 350 310 0 0 0.15 0.15 {}
C {pfet.sym} 600 300 0 0 {name=N3 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 270 0 1 {name=l15 lab=unit}
C {lab_pin.sym} 580 300 0 0 {name=l16 lab=mirror}
C {lab_pin.sym} 620 330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l18 lab=vdd}
T {2 fins: 4.4 uA into the unit reference} 650 310 0 0 0.15 0.15 {}
C {nfet.sym} 600 500 0 0 {name=N4 model=nmos_lvt l=20n nfin=31 m=1}
C {lab_pin.sym} 620 470 0 1 {name=l19 lab=unit}
C {lab_pin.sym} 580 500 0 0 {name=l20 lab=unitgate}
C {lab_pin.sym} 620 530 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l22 lab=vss}
T {31 fins: unit gate for 0.16 uA a fin, set by measurement} 650 510 0 0 0.15 0.15 {}
C {nfet.sym} 900 300 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 920 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l24 lab=unit}
C {lab_pin.sym} 920 330 0 1 {name=l25 lab=unitgate}
C {lab_pin.sym} 920 300 0 1 {name=l26 lab=vss}
T {4 fins: follower holds the reference drain near the dac drains} 950 310 0 0 0.15 0.15 {}
C {nfet.sym} 900 500 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 470 0 1 {name=l27 lab=unitgate}
C {lab_pin.sym} 880 500 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 920 530 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l30 lab=vss}
T {2 fins: 10 uA keeps the follower pole above the loop crossover} 950 510 0 0 0.15 0.15 {}
C {cap.sym} 1200 300 0 0 {name=C2 value=200f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=unit}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=vss}
T {200 fF: makes node unit the dominant pole of the loop} 1240 310 0 0 0.15 0.15 {}
C {pfet.sym} 3200 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 3220 -30 0 1 {name=l289 lab=trim_signed}
C {lab_pin.sym} 3180 0 0 0 {name=l290 lab=trim5}
C {lab_pin.sym} 3220 30 0 1 {name=l291 lab=refn}
C {lab_pin.sym} 3220 0 0 1 {name=l292 lab=vdd}
T {128 fins: sign switch, small drop at 160 uA and VSG 0.45 V} 3250 10 0 0 0.15 0.15 {}
C {pfet.sym} 3500 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=128 m=1}
C {lab_pin.sym} 3520 -30 0 1 {name=l293 lab=trim_signed}
C {lab_pin.sym} 3480 0 0 0 {name=l294 lab=trim5_n}
C {lab_pin.sym} 3520 30 0 1 {name=l295 lab=refp}
C {lab_pin.sym} 3520 0 0 1 {name=l296 lab=vdd}
T {128 fins: sign switch, small drop at 160 uA and VSG 0.45 V} 3550 10 0 0 0.15 0.15 {}
C {pfet.sym} 3800 0 0 0 {name=N9 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3820 -30 0 1 {name=l297 lab=trim5_n}
C {lab_pin.sym} 3780 0 0 0 {name=l298 lab=trim5}
C {lab_pin.sym} 3820 30 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 3820 0 0 1 {name=l300 lab=vdd}
T {1 fin: static code inverter, no speed needed} 3850 10 0 0 0.15 0.15 {}
C {nfet.sym} 3800 150 0 0 {name=N10 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3820 120 0 1 {name=l301 lab=trim5_n}
C {lab_pin.sym} 3780 150 0 0 {name=l302 lab=trim5}
C {lab_pin.sym} 3820 180 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 3820 150 0 1 {name=l304 lab=vss}
T {1 fin: static code inverter, no speed needed} 3850 160 0 0 0.15 0.15 {}
C {wire.sym} 4100 0 0 0 {name=CW1 um=2}
C {lab_pin.sym} 4100 -30 0 0 {name=l305 lab=trim_signed}
C {lab_pin.sym} 4100 30 0 0 {name=l306 lab=vss}
C {wire.sym} 4200 0 0 0 {name=CW2 um=0}
C {lab_pin.sym} 4200 -30 0 0 {name=l307 lab=trim5_n}
C {lab_pin.sym} 4200 30 0 0 {name=l308 lab=vss}
C {pfet.sym} 3200 400 0 0 {name=N11 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3220 370 0 1 {name=l309 lab=trim0_a}
C {lab_pin.sym} 3180 400 0 0 {name=l310 lab=trim0_n}
C {lab_pin.sym} 3220 430 0 1 {name=l311 lab=trim_signed}
C {lab_pin.sym} 3220 400 0 1 {name=l312 lab=vdd}
T {1 fin: half the cell width keeps its VDS near the reference} 3250 410 0 0 0.15 0.15 {}
C {pfet.sym} 3400 400 0 0 {name=N12 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3420 370 0 1 {name=l313 lab=trim0_a}
C {lab_pin.sym} 3380 400 0 0 {name=l314 lab=trim0}
C {lab_pin.sym} 3420 430 0 1 {name=l315 lab=refp}
C {lab_pin.sym} 3420 400 0 1 {name=l316 lab=vdd}
T {1 fin: parks half the cell on refp} 3450 410 0 0 0.15 0.15 {}
C {nfet.sym} 3300 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3320 570 0 1 {name=l317 lab=trim0_a}
C {lab_pin.sym} 3280 600 0 0 {name=l318 lab=unitgate}
C {lab_pin.sym} 3320 630 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 3320 600 0 1 {name=l320 lab=vss}
T {2 fins: half of weight 1, about 2 mV a trim step at the slicer input so 31 steps cover the pair mismatch} 3350 610 0 0 0.15 0.15 {}
C {wire.sym} 3500 600 0 0 {name=CW3 um=0}
C {lab_pin.sym} 3500 570 0 0 {name=l321 lab=trim0_a}
C {lab_pin.sym} 3500 630 0 0 {name=l322 lab=vss}
C {pfet.sym} 3600 400 0 0 {name=N14 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 370 0 1 {name=l323 lab=trim0_b}
C {lab_pin.sym} 3580 400 0 0 {name=l324 lab=trim0_n}
C {lab_pin.sym} 3620 430 0 1 {name=l325 lab=trim_signed}
C {lab_pin.sym} 3620 400 0 1 {name=l326 lab=vdd}
T {1 fin: half the cell width keeps its VDS near the reference} 3650 410 0 0 0.15 0.15 {}
C {pfet.sym} 3800 400 0 0 {name=N15 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3820 370 0 1 {name=l327 lab=trim0_b}
C {lab_pin.sym} 3780 400 0 0 {name=l328 lab=trim0}
C {lab_pin.sym} 3820 430 0 1 {name=l329 lab=refn}
C {lab_pin.sym} 3820 400 0 1 {name=l330 lab=vdd}
T {1 fin: parks half the cell on refn} 3850 410 0 0 0.15 0.15 {}
C {nfet.sym} 3700 600 0 0 {name=N16 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3720 570 0 1 {name=l331 lab=trim0_b}
C {lab_pin.sym} 3680 600 0 0 {name=l332 lab=unitgate}
C {lab_pin.sym} 3720 630 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 3720 600 0 1 {name=l334 lab=vss}
T {2 fins: half of weight 1} 3750 610 0 0 0.15 0.15 {}
C {wire.sym} 3900 600 0 0 {name=CW4 um=0}
C {lab_pin.sym} 3900 570 0 0 {name=l335 lab=trim0_b}
C {lab_pin.sym} 3900 630 0 0 {name=l336 lab=vss}
C {pfet.sym} 4100 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 370 0 1 {name=l337 lab=trim0_n}
C {lab_pin.sym} 4080 400 0 0 {name=l338 lab=trim0}
C {lab_pin.sym} 4120 430 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 4120 400 0 1 {name=l340 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4150 410 0 0 0.15 0.15 {}
C {nfet.sym} 4100 550 0 0 {name=N18 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 520 0 1 {name=l341 lab=trim0_n}
C {lab_pin.sym} 4080 550 0 0 {name=l342 lab=trim0}
C {lab_pin.sym} 4120 580 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 4120 550 0 1 {name=l344 lab=vss}
T {1 fin: static code inverter, no speed needed} 4150 560 0 0 0.15 0.15 {}
C {wire.sym} 4400 400 0 0 {name=CW5 um=0}
C {lab_pin.sym} 4400 370 0 0 {name=l345 lab=trim0_n}
C {lab_pin.sym} 4400 430 0 0 {name=l346 lab=vss}
C {pfet.sym} 3200 900 0 0 {name=N19 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3220 870 0 1 {name=l347 lab=trim1_a}
C {lab_pin.sym} 3180 900 0 0 {name=l348 lab=trim1_n}
C {lab_pin.sym} 3220 930 0 1 {name=l349 lab=trim_signed}
C {lab_pin.sym} 3220 900 0 1 {name=l350 lab=vdd}
T {2 fins: half the cell width keeps its VDS near the reference} 3250 910 0 0 0.15 0.15 {}
C {pfet.sym} 3400 900 0 0 {name=N20 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3420 870 0 1 {name=l351 lab=trim1_a}
C {lab_pin.sym} 3380 900 0 0 {name=l352 lab=trim1}
C {lab_pin.sym} 3420 930 0 1 {name=l353 lab=refp}
C {lab_pin.sym} 3420 900 0 1 {name=l354 lab=vdd}
T {2 fins: parks half the cell on refp} 3450 910 0 0 0.15 0.15 {}
C {nfet.sym} 3300 1100 0 0 {name=N21 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3320 1070 0 1 {name=l355 lab=trim1_a}
C {lab_pin.sym} 3280 1100 0 0 {name=l356 lab=unitgate}
C {lab_pin.sym} 3320 1130 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 3320 1100 0 1 {name=l358 lab=vss}
T {4 fins: half of weight 2} 3350 1110 0 0 0.15 0.15 {}
C {wire.sym} 3500 1100 0 0 {name=CW6 um=0}
C {lab_pin.sym} 3500 1070 0 0 {name=l359 lab=trim1_a}
C {lab_pin.sym} 3500 1130 0 0 {name=l360 lab=vss}
C {pfet.sym} 3600 900 0 0 {name=N22 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3620 870 0 1 {name=l361 lab=trim1_b}
C {lab_pin.sym} 3580 900 0 0 {name=l362 lab=trim1_n}
C {lab_pin.sym} 3620 930 0 1 {name=l363 lab=trim_signed}
C {lab_pin.sym} 3620 900 0 1 {name=l364 lab=vdd}
T {2 fins: half the cell width keeps its VDS near the reference} 3650 910 0 0 0.15 0.15 {}
C {pfet.sym} 3800 900 0 0 {name=N23 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3820 870 0 1 {name=l365 lab=trim1_b}
C {lab_pin.sym} 3780 900 0 0 {name=l366 lab=trim1}
C {lab_pin.sym} 3820 930 0 1 {name=l367 lab=refn}
C {lab_pin.sym} 3820 900 0 1 {name=l368 lab=vdd}
T {2 fins: parks half the cell on refn} 3850 910 0 0 0.15 0.15 {}
C {nfet.sym} 3700 1100 0 0 {name=N24 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3720 1070 0 1 {name=l369 lab=trim1_b}
C {lab_pin.sym} 3680 1100 0 0 {name=l370 lab=unitgate}
C {lab_pin.sym} 3720 1130 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 3720 1100 0 1 {name=l372 lab=vss}
T {4 fins: half of weight 2} 3750 1110 0 0 0.15 0.15 {}
C {wire.sym} 3900 1100 0 0 {name=CW7 um=0}
C {lab_pin.sym} 3900 1070 0 0 {name=l373 lab=trim1_b}
C {lab_pin.sym} 3900 1130 0 0 {name=l374 lab=vss}
C {pfet.sym} 4100 900 0 0 {name=N25 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 870 0 1 {name=l375 lab=trim1_n}
C {lab_pin.sym} 4080 900 0 0 {name=l376 lab=trim1}
C {lab_pin.sym} 4120 930 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 4120 900 0 1 {name=l378 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4150 910 0 0 0.15 0.15 {}
C {nfet.sym} 4100 1050 0 0 {name=N26 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 1020 0 1 {name=l379 lab=trim1_n}
C {lab_pin.sym} 4080 1050 0 0 {name=l380 lab=trim1}
C {lab_pin.sym} 4120 1080 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 4120 1050 0 1 {name=l382 lab=vss}
T {1 fin: static code inverter, no speed needed} 4150 1060 0 0 0.15 0.15 {}
C {wire.sym} 4400 900 0 0 {name=CW8 um=0}
C {lab_pin.sym} 4400 870 0 0 {name=l383 lab=trim1_n}
C {lab_pin.sym} 4400 930 0 0 {name=l384 lab=vss}
C {pfet.sym} 3200 1400 0 0 {name=N27 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3220 1370 0 1 {name=l385 lab=trim2_a}
C {lab_pin.sym} 3180 1400 0 0 {name=l386 lab=trim2_n}
C {lab_pin.sym} 3220 1430 0 1 {name=l387 lab=trim_signed}
C {lab_pin.sym} 3220 1400 0 1 {name=l388 lab=vdd}
T {4 fins: half the cell width keeps its VDS near the reference} 3250 1410 0 0 0.15 0.15 {}
C {pfet.sym} 3400 1400 0 0 {name=N28 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3420 1370 0 1 {name=l389 lab=trim2_a}
C {lab_pin.sym} 3380 1400 0 0 {name=l390 lab=trim2}
C {lab_pin.sym} 3420 1430 0 1 {name=l391 lab=refp}
C {lab_pin.sym} 3420 1400 0 1 {name=l392 lab=vdd}
T {4 fins: parks half the cell on refp} 3450 1410 0 0 0.15 0.15 {}
C {nfet.sym} 3300 1600 0 0 {name=N29 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3320 1570 0 1 {name=l393 lab=trim2_a}
C {lab_pin.sym} 3280 1600 0 0 {name=l394 lab=unitgate}
C {lab_pin.sym} 3320 1630 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 3320 1600 0 1 {name=l396 lab=vss}
T {8 fins: half of weight 4} 3350 1610 0 0 0.15 0.15 {}
C {wire.sym} 3500 1600 0 0 {name=CW9 um=0}
C {lab_pin.sym} 3500 1570 0 0 {name=l397 lab=trim2_a}
C {lab_pin.sym} 3500 1630 0 0 {name=l398 lab=vss}
C {pfet.sym} 3600 1400 0 0 {name=N30 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3620 1370 0 1 {name=l399 lab=trim2_b}
C {lab_pin.sym} 3580 1400 0 0 {name=l400 lab=trim2_n}
C {lab_pin.sym} 3620 1430 0 1 {name=l401 lab=trim_signed}
C {lab_pin.sym} 3620 1400 0 1 {name=l402 lab=vdd}
T {4 fins: half the cell width keeps its VDS near the reference} 3650 1410 0 0 0.15 0.15 {}
C {pfet.sym} 3800 1400 0 0 {name=N31 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3820 1370 0 1 {name=l403 lab=trim2_b}
C {lab_pin.sym} 3780 1400 0 0 {name=l404 lab=trim2}
C {lab_pin.sym} 3820 1430 0 1 {name=l405 lab=refn}
C {lab_pin.sym} 3820 1400 0 1 {name=l406 lab=vdd}
T {4 fins: parks half the cell on refn} 3850 1410 0 0 0.15 0.15 {}
C {nfet.sym} 3700 1600 0 0 {name=N32 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3720 1570 0 1 {name=l407 lab=trim2_b}
C {lab_pin.sym} 3680 1600 0 0 {name=l408 lab=unitgate}
C {lab_pin.sym} 3720 1630 0 1 {name=l409 lab=vss}
C {lab_pin.sym} 3720 1600 0 1 {name=l410 lab=vss}
T {8 fins: half of weight 4} 3750 1610 0 0 0.15 0.15 {}
C {wire.sym} 3900 1600 0 0 {name=CW10 um=0}
C {lab_pin.sym} 3900 1570 0 0 {name=l411 lab=trim2_b}
C {lab_pin.sym} 3900 1630 0 0 {name=l412 lab=vss}
C {pfet.sym} 4100 1400 0 0 {name=N33 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 1370 0 1 {name=l413 lab=trim2_n}
C {lab_pin.sym} 4080 1400 0 0 {name=l414 lab=trim2}
C {lab_pin.sym} 4120 1430 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 4120 1400 0 1 {name=l416 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4150 1410 0 0 0.15 0.15 {}
C {nfet.sym} 4100 1550 0 0 {name=N34 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 1520 0 1 {name=l417 lab=trim2_n}
C {lab_pin.sym} 4080 1550 0 0 {name=l418 lab=trim2}
C {lab_pin.sym} 4120 1580 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 4120 1550 0 1 {name=l420 lab=vss}
T {1 fin: static code inverter, no speed needed} 4150 1560 0 0 0.15 0.15 {}
C {wire.sym} 4400 1400 0 0 {name=CW11 um=0}
C {lab_pin.sym} 4400 1370 0 0 {name=l421 lab=trim2_n}
C {lab_pin.sym} 4400 1430 0 0 {name=l422 lab=vss}
C {pfet.sym} 3200 1900 0 0 {name=N35 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3220 1870 0 1 {name=l423 lab=trim3_a}
C {lab_pin.sym} 3180 1900 0 0 {name=l424 lab=trim3_n}
C {lab_pin.sym} 3220 1930 0 1 {name=l425 lab=trim_signed}
C {lab_pin.sym} 3220 1900 0 1 {name=l426 lab=vdd}
T {8 fins: half the cell width keeps its VDS near the reference} 3250 1910 0 0 0.15 0.15 {}
C {pfet.sym} 3400 1900 0 0 {name=N36 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3420 1870 0 1 {name=l427 lab=trim3_a}
C {lab_pin.sym} 3380 1900 0 0 {name=l428 lab=trim3}
C {lab_pin.sym} 3420 1930 0 1 {name=l429 lab=refp}
C {lab_pin.sym} 3420 1900 0 1 {name=l430 lab=vdd}
T {8 fins: parks half the cell on refp} 3450 1910 0 0 0.15 0.15 {}
C {nfet.sym} 3300 2100 0 0 {name=N37 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3320 2070 0 1 {name=l431 lab=trim3_a}
C {lab_pin.sym} 3280 2100 0 0 {name=l432 lab=unitgate}
C {lab_pin.sym} 3320 2130 0 1 {name=l433 lab=vss}
C {lab_pin.sym} 3320 2100 0 1 {name=l434 lab=vss}
T {16 fins: half of weight 8} 3350 2110 0 0 0.15 0.15 {}
C {wire.sym} 3500 2100 0 0 {name=CW12 um=0}
C {lab_pin.sym} 3500 2070 0 0 {name=l435 lab=trim3_a}
C {lab_pin.sym} 3500 2130 0 0 {name=l436 lab=vss}
C {pfet.sym} 3600 1900 0 0 {name=N38 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3620 1870 0 1 {name=l437 lab=trim3_b}
C {lab_pin.sym} 3580 1900 0 0 {name=l438 lab=trim3_n}
C {lab_pin.sym} 3620 1930 0 1 {name=l439 lab=trim_signed}
C {lab_pin.sym} 3620 1900 0 1 {name=l440 lab=vdd}
T {8 fins: half the cell width keeps its VDS near the reference} 3650 1910 0 0 0.15 0.15 {}
C {pfet.sym} 3800 1900 0 0 {name=N39 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 3820 1870 0 1 {name=l441 lab=trim3_b}
C {lab_pin.sym} 3780 1900 0 0 {name=l442 lab=trim3}
C {lab_pin.sym} 3820 1930 0 1 {name=l443 lab=refn}
C {lab_pin.sym} 3820 1900 0 1 {name=l444 lab=vdd}
T {8 fins: parks half the cell on refn} 3850 1910 0 0 0.15 0.15 {}
C {nfet.sym} 3700 2100 0 0 {name=N40 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3720 2070 0 1 {name=l445 lab=trim3_b}
C {lab_pin.sym} 3680 2100 0 0 {name=l446 lab=unitgate}
C {lab_pin.sym} 3720 2130 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 3720 2100 0 1 {name=l448 lab=vss}
T {16 fins: half of weight 8} 3750 2110 0 0 0.15 0.15 {}
C {wire.sym} 3900 2100 0 0 {name=CW13 um=0}
C {lab_pin.sym} 3900 2070 0 0 {name=l449 lab=trim3_b}
C {lab_pin.sym} 3900 2130 0 0 {name=l450 lab=vss}
C {pfet.sym} 4100 1900 0 0 {name=N41 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 1870 0 1 {name=l451 lab=trim3_n}
C {lab_pin.sym} 4080 1900 0 0 {name=l452 lab=trim3}
C {lab_pin.sym} 4120 1930 0 1 {name=l453 lab=vdd}
C {lab_pin.sym} 4120 1900 0 1 {name=l454 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4150 1910 0 0 0.15 0.15 {}
C {nfet.sym} 4100 2050 0 0 {name=N42 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 2020 0 1 {name=l455 lab=trim3_n}
C {lab_pin.sym} 4080 2050 0 0 {name=l456 lab=trim3}
C {lab_pin.sym} 4120 2080 0 1 {name=l457 lab=vss}
C {lab_pin.sym} 4120 2050 0 1 {name=l458 lab=vss}
T {1 fin: static code inverter, no speed needed} 4150 2060 0 0 0.15 0.15 {}
C {wire.sym} 4400 1900 0 0 {name=CW14 um=0}
C {lab_pin.sym} 4400 1870 0 0 {name=l459 lab=trim3_n}
C {lab_pin.sym} 4400 1930 0 0 {name=l460 lab=vss}
C {pfet.sym} 3200 2400 0 0 {name=N43 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3220 2370 0 1 {name=l461 lab=trim4_a}
C {lab_pin.sym} 3180 2400 0 0 {name=l462 lab=trim4_n}
C {lab_pin.sym} 3220 2430 0 1 {name=l463 lab=trim_signed}
C {lab_pin.sym} 3220 2400 0 1 {name=l464 lab=vdd}
T {16 fins: half the cell width keeps its VDS near the reference} 3250 2410 0 0 0.15 0.15 {}
C {pfet.sym} 3400 2400 0 0 {name=N44 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3420 2370 0 1 {name=l465 lab=trim4_a}
C {lab_pin.sym} 3380 2400 0 0 {name=l466 lab=trim4}
C {lab_pin.sym} 3420 2430 0 1 {name=l467 lab=refp}
C {lab_pin.sym} 3420 2400 0 1 {name=l468 lab=vdd}
T {16 fins: parks half the cell on refp} 3450 2410 0 0 0.15 0.15 {}
C {nfet.sym} 3300 2600 0 0 {name=N45 model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 3320 2570 0 1 {name=l469 lab=trim4_a}
C {lab_pin.sym} 3280 2600 0 0 {name=l470 lab=unitgate}
C {lab_pin.sym} 3320 2630 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 3320 2600 0 1 {name=l472 lab=vss}
T {32 fins: half of weight 16} 3350 2610 0 0 0.15 0.15 {}
C {wire.sym} 3500 2600 0 0 {name=CW15 um=0}
C {lab_pin.sym} 3500 2570 0 0 {name=l473 lab=trim4_a}
C {lab_pin.sym} 3500 2630 0 0 {name=l474 lab=vss}
C {pfet.sym} 3600 2400 0 0 {name=N46 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3620 2370 0 1 {name=l475 lab=trim4_b}
C {lab_pin.sym} 3580 2400 0 0 {name=l476 lab=trim4_n}
C {lab_pin.sym} 3620 2430 0 1 {name=l477 lab=trim_signed}
C {lab_pin.sym} 3620 2400 0 1 {name=l478 lab=vdd}
T {16 fins: half the cell width keeps its VDS near the reference} 3650 2410 0 0 0.15 0.15 {}
C {pfet.sym} 3800 2400 0 0 {name=N47 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 3820 2370 0 1 {name=l479 lab=trim4_b}
C {lab_pin.sym} 3780 2400 0 0 {name=l480 lab=trim4}
C {lab_pin.sym} 3820 2430 0 1 {name=l481 lab=refn}
C {lab_pin.sym} 3820 2400 0 1 {name=l482 lab=vdd}
T {16 fins: parks half the cell on refn} 3850 2410 0 0 0.15 0.15 {}
C {nfet.sym} 3700 2600 0 0 {name=N48 model=nmos_lvt l=20n nfin=32 m=1}
C {lab_pin.sym} 3720 2570 0 1 {name=l483 lab=trim4_b}
C {lab_pin.sym} 3680 2600 0 0 {name=l484 lab=unitgate}
C {lab_pin.sym} 3720 2630 0 1 {name=l485 lab=vss}
C {lab_pin.sym} 3720 2600 0 1 {name=l486 lab=vss}
T {32 fins: half of weight 16} 3750 2610 0 0 0.15 0.15 {}
C {wire.sym} 3900 2600 0 0 {name=CW16 um=0}
C {lab_pin.sym} 3900 2570 0 0 {name=l487 lab=trim4_b}
C {lab_pin.sym} 3900 2630 0 0 {name=l488 lab=vss}
C {pfet.sym} 4100 2400 0 0 {name=N49 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 2370 0 1 {name=l489 lab=trim4_n}
C {lab_pin.sym} 4080 2400 0 0 {name=l490 lab=trim4}
C {lab_pin.sym} 4120 2430 0 1 {name=l491 lab=vdd}
C {lab_pin.sym} 4120 2400 0 1 {name=l492 lab=vdd}
T {1 fin: static code inverter, no speed needed} 4150 2410 0 0 0.15 0.15 {}
C {nfet.sym} 4100 2550 0 0 {name=N50 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4120 2520 0 1 {name=l493 lab=trim4_n}
C {lab_pin.sym} 4080 2550 0 0 {name=l494 lab=trim4}
C {lab_pin.sym} 4120 2580 0 1 {name=l495 lab=vss}
C {lab_pin.sym} 4120 2550 0 1 {name=l496 lab=vss}
T {1 fin: static code inverter, no speed needed} 4150 2560 0 0 0.15 0.15 {}
C {wire.sym} 4400 2400 0 0 {name=CW17 um=0}
C {lab_pin.sym} 4400 2370 0 0 {name=l497 lab=trim4_n}
C {lab_pin.sym} 4400 2430 0 0 {name=l498 lab=vss}
C {wire.sym} 5000 0 0 0 {name=CW18 um=5}
C {lab_pin.sym} 5000 -30 0 0 {name=l499 lab=refp}
C {lab_pin.sym} 5000 30 0 0 {name=l500 lab=vss}
C {wire.sym} 5100 0 0 0 {name=CW19 um=5}
C {lab_pin.sym} 5100 -30 0 0 {name=l501 lab=refn}
C {lab_pin.sym} 5100 30 0 0 {name=l502 lab=vss}
C {wire.sym} 5200 0 0 0 {name=CW20 um=20}
C {lab_pin.sym} 5200 -30 0 0 {name=l503 lab=nb}
C {lab_pin.sym} 5200 30 0 0 {name=l504 lab=vss}
C {wire.sym} 5300 0 0 0 {name=CW21 um=0}
C {lab_pin.sym} 5300 -30 0 0 {name=l505 lab=mirror}
C {lab_pin.sym} 5300 30 0 0 {name=l506 lab=vss}
C {wire.sym} 5400 0 0 0 {name=CW22 um=0}
C {lab_pin.sym} 5400 -30 0 0 {name=l507 lab=unit}
C {lab_pin.sym} 5400 30 0 0 {name=l508 lab=vss}
C {wire.sym} 5500 0 0 0 {name=CW23 um=5}
C {lab_pin.sym} 5500 -30 0 0 {name=l509 lab=unitgate}
C {lab_pin.sym} 5500 30 0 0 {name=l510 lab=vss}
C {wire.sym} 5600 0 0 0 {name=CW24 um=0}
C {lab_pin.sym} 5600 -30 0 0 {name=l511 lab=vdd}
C {lab_pin.sym} 5600 30 0 0 {name=l512 lab=vss}
C {wire.sym} 5700 0 0 0 {name=CW25 um=0}
C {lab_pin.sym} 5700 -30 0 0 {name=l513 lab=trim5}
C {lab_pin.sym} 5700 30 0 0 {name=l514 lab=vss}
C {wire.sym} 5800 0 0 0 {name=CW26 um=0}
C {lab_pin.sym} 5800 -30 0 0 {name=l515 lab=trim4}
C {lab_pin.sym} 5800 30 0 0 {name=l516 lab=vss}
C {wire.sym} 5900 0 0 0 {name=CW27 um=0}
C {lab_pin.sym} 5900 -30 0 0 {name=l517 lab=trim3}
C {lab_pin.sym} 5900 30 0 0 {name=l518 lab=vss}
C {wire.sym} 5000 200 0 0 {name=CW28 um=0}
C {lab_pin.sym} 5000 170 0 0 {name=l519 lab=trim2}
C {lab_pin.sym} 5000 230 0 0 {name=l520 lab=vss}
C {wire.sym} 5100 200 0 0 {name=CW29 um=0}
C {lab_pin.sym} 5100 170 0 0 {name=l521 lab=trim1}
C {lab_pin.sym} 5100 230 0 0 {name=l522 lab=vss}
C {wire.sym} 5200 200 0 0 {name=CW30 um=0}
C {lab_pin.sym} 5200 170 0 0 {name=l523 lab=trim0}
C {lab_pin.sym} 5200 230 0 0 {name=l524 lab=vss}
