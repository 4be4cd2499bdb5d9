v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 160 80 160 {}
L 4 -80 -80 -80 160 {}
L 4 80 -80 80 160 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 160 0 180 {}
L 4 80 80 100 80 {}
L 4 80 120 100 120 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=LPE dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=ENB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=PRE dir=out}
B 5 97.5 37.5 102.5 42.5 {name=PREB dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=BOOST dir=out}
B 5 97.5 117.5 102.5 122.5 {name=BOOSTL dir=out}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {EN} -75 -6 0 0 0.2 0.2 {}
T {ENB} 75 -46 0 1 0.2 0.2 {}
T {PRE} 75 -6 0 1 0.2 0.2 {}
T {PREB} 75 34 0 1 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {BOOST} 75 74 0 1 0.2 0.2 {}
T {BOOSTL} 75 114 0 1 0.2 0.2 {}
T {VSS} 0 144 0 0 0.2 0.2 {hcenter=true}
T {LPE} -75 34 0 0 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -96 0 0 0.2 0.2 {}
