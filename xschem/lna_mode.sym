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
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 60 -80 60 {}
L 4 80 80 100 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ENB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=LG dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=LP dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=CGA dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=CGB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=CGC dir=out}
B 5 97.5 77.5 102.5 82.5 {name=LPE dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {ENB} -75 -26 0 0 0.2 0.2 {}
T {LG} -75 14 0 0 0.2 0.2 {}
T {CGA} 75 -46 0 1 0.2 0.2 {}
T {CGB} 75 -6 0 1 0.2 0.2 {}
T {CGC} 75 34 0 1 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {LP} -75 54 0 0 0.2 0.2 {}
T {LPE} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -116 0 0 0.2 0.2 {}
