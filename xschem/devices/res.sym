v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist '@value * rscale' m=@m"
template="name=R1 value=1k m=1"
}
V {}
S {}
E {}
L 4 0 20 0 30 {}
L 4 -7.5 -20 7.5 -20 {}
L 4 -7.5 20 7.5 20 {}
L 4 -7.5 -20 -7.5 20 {}
L 4 7.5 -20 7.5 20 {}
L 4 0 -30 0 -20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {@value} 15 -6.25 0 0 0.2 0.2 {}
