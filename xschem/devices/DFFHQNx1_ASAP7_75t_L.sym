v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=stdcell
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 4 -40 -20 40 80 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VSS dir=inout}
L 4 -60 0 -40 0 {}
T {VSS} -35 -5 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
L 4 -60 20 -40 20 {}
T {VDD} -35 15 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=CLK dir=in}
L 4 -60 40 -40 40 {}
T {CLK} -35 35 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=D dir=in}
L 4 -60 60 -40 60 {}
T {D} -35 55 0 0 0.12 0.12 {}
B 5 57.5 -2.5 62.5 2.5 {name=QN dir=out}
L 4 40 0 60 0 {}
T {QN} 35 -5 0 1 0.12 0.12 {}
T {@symname} -35 85 0 0 0.15 0.15 {}
T {@name} -35 -35 0 0 0.15 0.15 {}
