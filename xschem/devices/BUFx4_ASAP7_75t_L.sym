v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=stdcell
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 4 -40 -20 40 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VSS dir=inout}
L 4 -60 0 -40 0 {}
T {VSS} -35 -5 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
L 4 -60 20 -40 20 {}
T {VDD} -35 15 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=A dir=in}
L 4 -60 40 -40 40 {}
T {A} -35 35 0 0 0.12 0.12 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
L 4 40 0 60 0 {}
T {Y} 35 -5 0 1 0.12 0.12 {}
T {@symname} -35 65 0 0 0.15 0.15 {}
T {@name} -35 -35 0 0 0.15 0.15 {}
