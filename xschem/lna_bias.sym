v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 180 80 180 {}
L 4 -80 -100 -80 180 {}
L 4 80 -100 80 180 {}
L 4 -100 -60 -80 -60 {}
L 4 80 20 100 20 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 180 0 200 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IREF dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=G dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ENB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=PRE dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=PREB dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=BOOST dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=BOOSTL dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=LPE dir=in}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {IREF} -75 -66 0 0 0.2 0.2 {}
T {G} 75 14 0 1 0.2 0.2 {}
T {ENB} -75 -26 0 0 0.2 0.2 {}
T {PRE} -75 14 0 0 0.2 0.2 {}
T {PREB} -75 54 0 0 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {BOOST} -75 94 0 0 0.2 0.2 {}
T {BOOSTL} -75 134 0 0 0.2 0.2 {}
T {VSS} 0 164 0 0 0.2 0.2 {hcenter=true}
T {LPE} -75 154 0 0 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -116 0 0 0.2 0.2 {}
