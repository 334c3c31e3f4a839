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
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RAIL dir=inout}
L 4 -80 0 -60 0 {}
T {RAIL} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=OSC dir=in}
L 4 -80 20 -60 20 {}
T {OSC} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RUN dir=in}
L 4 -80 40 -60 40 {}
T {RUN} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TEST_EN dir=in}
L 4 -80 60 -60 60 {}
T {TEST_EN} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=TCLK dir=in}
L 4 -80 80 -60 80 {}
T {TCLK} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VDD_T dir=inout}
L 4 -80 100 -60 100 {}
T {VDD_T} -55 94 0 0 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=CK dir=out}
L 4 60 120 80 120 {}
T {CK} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=OSC_T dir=out}
L 4 60 140 80 140 {}
T {OSC_T} 55 134 0 1 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
L 4 -80 160 -60 160 {}
T {VSS} -55 154 0 0 0.2 0.2 {}
T {@symname} 0 205 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
