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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=inout}
L 4 -80 0 -60 0 {}
T {IN} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=OUT dir=inout}
L 4 -80 20 -60 20 {}
T {OUT} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
L 4 -80 40 -60 40 {}
T {CLK} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CLKB dir=in}
L 4 -80 60 -60 60 {}
T {CLKB} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
L 4 -80 80 -60 80 {}
T {VSS} -55 74 0 0 0.2 0.2 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
