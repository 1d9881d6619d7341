v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist 'max(0.15f, 0.2f * @um ) * cscale * wirescale'"
template="name=CW1 um=0"
}
V {}
S {}
E {}
L 4 0 5 0 30 {}
L 4 0 -30 0 -5 {}
L 4 -6 -5 6 -5 {}
L 4 -6 5 6 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout}
T {@name @um um} 10 -10 0 0 0.15 0.15 {}
