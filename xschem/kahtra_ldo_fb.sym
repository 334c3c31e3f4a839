v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 40 60 40 {}
L 4 -60 -20 -60 40 {}
L 4 60 -20 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VREG dir=inout}
L 4 -80 0 -60 0 {}
T {VREG} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=FB dir=out}
L 4 60 0 80 0 {}
T {FB} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
T {@symname} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
