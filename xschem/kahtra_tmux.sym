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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RAIL dir=inout}
L 4 -80 0 -60 0 {}
T {RAIL} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=OSC dir=in}
L 4 -80 20 -60 20 {}
T {OSC} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TEST_EN dir=in}
L 4 -80 40 -60 40 {}
T {TEST_EN} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TCLK dir=in}
L 4 -80 60 -60 60 {}
T {TCLK} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VDD_T dir=inout}
L 4 -80 80 -60 80 {}
T {VDD_T} -55 74 0 0 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=CK dir=out}
L 4 60 100 80 100 {}
T {CK} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=OSC_T dir=out}
L 4 60 120 80 120 {}
T {OSC_T} 55 114 0 1 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VSS dir=inout}
L 4 -80 140 -60 140 {}
T {VSS} -55 134 0 0 0.2 0.2 {}
T {@symname} 0 185 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
