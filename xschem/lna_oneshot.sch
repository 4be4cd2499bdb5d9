v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable buffer, drives
the pull-down gates} 30 125 0 0 0.2 0.2 {}
T {delayed-path driver} 330 125 0 0 0.2 0.2 {}
T {100 kOhm rppd: RC spread
1.5 to 1 over corners} 445 30 0 0 0.2 0.2 {}
T {0.5 pF: PRE about
40 ns at tt} 755 205 0 0 0.2 0.2 {}
T {empties Cd in under 2 ns
after a short power-down} 950 215 0 0 0.2 0.2 {}
T {NOR: PRE = EN and not DLY} 1450 160 0 0 0.2 0.2 {}
T {PREB for the bypass PMOS} 1990 125 0 0 0.2 0.2 {}
N 20 -110 20 -140 {lab=VDD}
N 20 -80 100 -80 {lab=VDD}
N 20 110 20 140 {lab=VSS}
N 20 80 100 80 {lab=VSS}
N 20 -50 20 0 {lab=ENB}
N 20 0 20 50 {lab=ENB}
N -20 -80 -40 -80 {lab=EN}
N -40 -80 -40 0 {lab=EN}
N -40 0 -40 80 {lab=EN}
N -40 80 -20 80 {lab=EN}
N -160 0 -40 0 {lab=EN}
N 320 -110 320 -140 {lab=VDD}
N 320 -80 400 -80 {lab=VDD}
N 320 110 320 140 {lab=VSS}
N 320 80 400 80 {lab=VSS}
N 320 -50 320 0 {lab=END}
N 320 0 320 50 {lab=END}
N 280 -80 260 -80 {lab=ENB}
N 260 -80 260 0 {lab=ENB}
N 260 0 260 80 {lab=ENB}
N 260 80 280 80 {lab=ENB}
N 20 0 120 0 {lab=ENB}
N 120 0 260 0 {lab=ENB}
N 320 0 420 0 {lab=END}
N 420 0 620 0 {lab=END}
N 620 0 620 20 {lab=END}
N 620 80 620 120 {lab=DLY}
N 620 120 740 120 {lab=DLY}
N 740 120 940 120 {lab=DLY}
N 940 120 1060 120 {lab=DLY}
N 740 140 740 120 {lab=DLY}
N 940 140 940 120 {lab=DLY}
N 740 200 740 220 {lab=VSS}
N 940 200 940 230 {lab=VSS}
N 940 170 1020 170 {lab=VSS}
N 1440 -210 1440 -240 {lab=VDD}
N 1440 -180 1520 -180 {lab=VDD}
N 1440 -80 1520 -80 {lab=VDD}
N 1440 110 1440 140 {lab=VSS}
N 1440 80 1520 80 {lab=VSS}
N 1680 110 1680 140 {lab=VSS}
N 1680 80 1760 80 {lab=VSS}
N 1440 -150 1440 -130 {lab=NOR1}
N 1440 -130 1440 -110 {lab=NOR1}
N 1440 -50 1440 0 {lab=PRE}
N 1440 0 1440 50 {lab=PRE}
N 1440 0 1680 0 {lab=PRE}
N 1680 0 1680 50 {lab=PRE}
N 1980 -110 1980 -140 {lab=VDD}
N 1980 -80 2060 -80 {lab=VDD}
N 1980 110 1980 140 {lab=VSS}
N 1980 80 2060 80 {lab=VSS}
N 1980 -50 1980 0 {lab=PREB}
N 1980 0 1980 50 {lab=PREB}
N 1940 -80 1920 -80 {lab=PRE}
N 1920 -80 1920 0 {lab=PRE}
N 1920 0 1920 80 {lab=PRE}
N 1920 80 1940 80 {lab=PRE}
N 1680 0 1840 0 {lab=PRE}
N 1840 0 1920 0 {lab=PRE}
N 1980 0 2100 0 {lab=PREB}
N 2100 0 2100 20 {lab=PREB}
N 2100 20 2200 20 {lab=PREB}
C {devices/ipin.sym} -160 0 0 0 {name=p1
lab=EN}
C {devices/opin.sym} 2200 -60 0 0 {name=p2
lab=ENB}
C {devices/opin.sym} 2200 -20 0 0 {name=p3
lab=PRE}
C {devices/opin.sym} 2200 20 0 0 {name=p4
lab=PREB}
C {devices/iopin.sym} -180 -240 2 0 {name=p5
lab=VDD}
C {devices/iopin.sym} -180 240 2 0 {name=p6
lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=Mi1p
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=Mi1n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -140 0 0 {name=p7
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 100 -80 2 0 {name=p8
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 20 140 0 0 {name=p9
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 100 80 2 0 {name=p10
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=Mi2p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=Mi2n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 -140 0 0 {name=p11
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 400 -80 2 0 {name=p12
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 320 140 0 0 {name=p13
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 400 80 2 0 {name=p14
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=p15
sig_type=std_logic
lab=ENB}
C {sg13g2_pr/rppd.sym} 620 50 0 0 {name=Rd
w=0.5e-6
l=192e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 420 0 0 0 {name=p16
sig_type=std_logic
lab=END}
C {sg13g2_pr/cap_cmim.sym} 740 170 0 0 {name=Cd
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 170 0 0 {name=Mrst
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 120 2 0 {name=p17
sig_type=std_logic
lab=DLY}
C {devices/lab_pin.sym} 740 220 0 0 {name=p18
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 900 170 0 0 {name=p19
sig_type=std_logic
lab=ENB}
C {devices/lab_pin.sym} 940 230 0 0 {name=p20
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1020 170 2 0 {name=p21
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -180 0 0 {name=Mp1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -80 0 0 {name=Mp2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 80 0 0 {name=Mn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 80 0 0 {name=Mn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 -240 0 0 {name=p22
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 1520 -180 2 0 {name=p23
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 1520 -80 2 0 {name=p24
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 1440 140 0 0 {name=p25
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1520 80 2 0 {name=p26
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1680 140 0 0 {name=p27
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1760 80 2 0 {name=p28
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1440 -130 0 0 {name=p29
sig_type=std_logic
lab=NOR1}
C {devices/lab_pin.sym} 1400 -180 0 0 {name=p30
sig_type=std_logic
lab=ENB}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=p31
sig_type=std_logic
lab=DLY}
C {devices/lab_pin.sym} 1400 80 0 0 {name=p32
sig_type=std_logic
lab=ENB}
C {devices/lab_pin.sym} 1640 80 0 0 {name=p33
sig_type=std_logic
lab=DLY}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -80 0 0 {name=Mi3p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 80 0 0 {name=Mi3n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=p34
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 2060 -80 2 0 {name=p35
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 1980 140 0 0 {name=p36
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 2060 80 2 0 {name=p37
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1840 0 0 0 {name=p38
sig_type=std_logic
lab=PRE}
