v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=padp}
C {iopin.sym} 0 50 0 0 {name=p2 lab=padn}
C {opin.sym} 900 0 0 0 {name=p3 lab=inp}
C {opin.sym} 900 50 0 0 {name=p4 lab=inn}
C {iopin.sym} 0 150 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {res.sym} 100 300 0 0 {name=R1 value=50}
T {50 ohm: half of the 100 ohm differential load} 115 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 270 0 0 {name=l1 lab=padp}
C {lab_pin.sym} 100 330 0 0 {name=l2 lab=ct}
C {res.sym} 100 450 0 0 {name=R2 value=50}
T {50 ohm: as R1} 115 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 420 0 0 {name=l3 lab=padn}
C {lab_pin.sym} 100 480 0 0 {name=l4 lab=ct}
C {cap.sym} 300 300 0 0 {name=C1 value=150f}
T {150 fF: pad and ESD diodes} 315 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 270 0 0 {name=l5 lab=padp}
C {lab_pin.sym} 300 330 0 0 {name=l6 lab=vss}
C {cap.sym} 300 450 0 0 {name=C2 value=150f}
T {150 fF: pad and ESD diodes} 315 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 420 0 0 {name=l7 lab=padn}
C {lab_pin.sym} 300 480 0 0 {name=l8 lab=vss}
C {res.sym} 500 300 0 0 {name=R3 value=40}
T {40 ohm: secondary ESD, hides the CTLE gate load} 515 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 270 0 0 {name=l9 lab=padp}
C {lab_pin.sym} 500 330 0 0 {name=l10 lab=inp}
C {res.sym} 500 450 0 0 {name=R4 value=40}
T {40 ohm: secondary ESD, hides the CTLE gate load} 515 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 420 0 0 {name=l11 lab=padn}
C {lab_pin.sym} 500 480 0 0 {name=l12 lab=inn}
C {res.sym} 100 650 0 0 {name=R5 value=2k}
T {2 kohm: upper leg, centre tap at 0.86 VDD with 50 uA, so the CTLE tails keep their headroom} 115 670 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 620 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 100 680 0 0 {name=l14 lab=ct}
C {res.sym} 100 800 0 0 {name=R6 value=12k}
T {12 kohm: lower leg} 115 820 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 770 0 0 {name=l15 lab=ct}
C {lab_pin.sym} 100 830 0 0 {name=l16 lab=vss}
C {cap.sym} 300 650 0 0 {name=C3 value=4p}
T {4 pF: common mode pole at 1.6 GHz with 25 ohm} 315 670 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 620 0 0 {name=l17 lab=ct}
C {lab_pin.sym} 300 680 0 0 {name=l18 lab=vss}
C {wire.sym} 700 300 0 0 {name=CW1 um=0}
C {lab_pin.sym} 700 270 0 0 {name=l19 lab=padp}
C {lab_pin.sym} 700 330 0 0 {name=l20 lab=vss}
C {wire.sym} 800 300 0 0 {name=CW2 um=0}
C {lab_pin.sym} 800 270 0 0 {name=l21 lab=padn}
C {lab_pin.sym} 800 330 0 0 {name=l22 lab=vss}
C {wire.sym} 700 450 0 0 {name=CW3 um=30}
C {lab_pin.sym} 700 420 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 700 480 0 0 {name=l24 lab=vss}
C {wire.sym} 800 450 0 0 {name=CW4 um=30}
C {lab_pin.sym} 800 420 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 800 480 0 0 {name=l26 lab=vss}
C {wire.sym} 700 650 0 0 {name=CW5 um=10}
C {lab_pin.sym} 700 620 0 0 {name=l27 lab=ct}
C {lab_pin.sym} 700 680 0 0 {name=l28 lab=vss}
C {wire.sym} 800 650 0 0 {name=CW6 um=0}
C {lab_pin.sym} 800 620 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 800 680 0 0 {name=l30 lab=vss}
