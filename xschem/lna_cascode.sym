v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 60 -80 60 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 20 100 20 {}
L 4 80 -20 100 -20 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 57.5 -97.5 62.5 {name=G dir=in}
B 5 97.5 57.5 102.5 62.5 {name=NF dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=S dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=X dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=D dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CGA dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CGB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CGC dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {G} -75 54 0 0 0.2 0.2 {}
T {NF} 75 54 0 1 0.2 0.2 {}
T {S} 75 94 0 1 0.2 0.2 {}
T {X} 75 14 0 1 0.2 0.2 {}
T {D} 75 -26 0 1 0.2 0.2 {}
T {CGA} -75 -66 0 0 0.2 0.2 {}
T {CGB} -75 -26 0 0 0.2 0.2 {}
T {CGC} -75 14 0 0 0.2 0.2 {}
T {VDD} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 104 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -136 0 0 0.2 0.2 {}
