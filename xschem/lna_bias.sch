v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2.3 um against M1's 160 um: the narrow finger
copies about 85 times; at the end of M1's row} -50 85 0 0 0.2 0.2 {}
T {sinks IREF in power-down
with VB under 50 mV} 230 85 0 0 0.2 0.2 {}
T {11 kOhm: gate tau about 35 ns
if the precharge falls short} 990 80 0 0 0.2 0.2 {}
T {bypass gate, under 2 kOhm from 0 to VB
at ss_cold; PMOS well on VB} 510 80 0 0 0.2 0.2 {}
T {holds G low in power-down} 1210 185 0 0 0.2 0.2 {}
N -220 -60 -120 -60 {lab=VB}
N -120 -60 -60 -60 {lab=VB}
N -60 10 -60 -60 {lab=VB}
N -100 40 -120 40 {lab=VB}
N -120 40 -120 -60 {lab=VB}
N -60 70 -60 100 {lab=VSS}
N -60 40 20 40 {lab=VSS}
N -60 -60 220 -60 {lab=VB}
N 220 10 220 -60 {lab=VB}
N 220 70 220 100 {lab=VSS}
N 220 40 300 40 {lab=VSS}
N 220 -60 500 -60 {lab=VB}
N 500 -60 760 -60 {lab=VB}
N 760 -60 980 -60 {lab=VB}
N 980 -30 980 -60 {lab=VB}
N 500 -30 500 -60 {lab=VB}
N 760 -30 760 -60 {lab=VB}
N 980 30 980 60 {lab=G}
N 500 30 500 60 {lab=G}
N 760 30 760 60 {lab=G}
N 500 60 760 60 {lab=G}
N 760 60 980 60 {lab=G}
N 980 60 1200 60 {lab=G}
N 1200 60 1320 60 {lab=G}
N 500 0 580 0 {lab=VSS}
N 760 0 840 0 {lab=VB}
N 1200 110 1200 60 {lab=G}
N 1200 170 1200 200 {lab=VSS}
N 1200 140 1280 140 {lab=VSS}
C {devices/iopin.sym} -220 -60 2 0 {name=p1
lab=VB}
C {devices/iopin.sym} 1320 60 0 0 {name=p2
lab=G}
C {devices/ipin.sym} -200 200 0 0 {name=p4
lab=ENB}
C {devices/ipin.sym} -200 240 0 0 {name=p5
lab=PRE}
C {devices/ipin.sym} -200 280 0 0 {name=p6
lab=PREB}
C {devices/iopin.sym} -220 -300 2 0 {name=p7
lab=VDD}
C {devices/iopin.sym} -220 340 2 0 {name=p8
lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -80 40 0 0 {name=MB
l=0.13u
w=2.3u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} -60 100 0 0 {name=p9
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 20 40 2 0 {name=p10
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=Mpdvb
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 40 0 0 {name=p11
sig_type=std_logic
lab=ENB}
C {devices/lab_pin.sym} 220 100 0 0 {name=p12
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 300 40 2 0 {name=p13
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rhigh.sym} 980 0 0 0 {name=Riso
w=0.5e-6
l=3.61e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=Mbn
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=Mbp
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 0 0 0 {name=p14
sig_type=std_logic
lab=PRE}
C {devices/lab_pin.sym} 720 0 0 0 {name=p15
sig_type=std_logic
lab=PREB}
C {devices/lab_pin.sym} 580 0 2 0 {name=p16
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 840 0 2 0 {name=p17
sig_type=std_logic
lab=VB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 140 0 0 {name=Mpdg
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1160 140 0 0 {name=p18
sig_type=std_logic
lab=ENB}
C {devices/lab_pin.sym} 1200 200 0 0 {name=p19
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1280 140 2 0 {name=p20
sig_type=std_logic
lab=VSS}
