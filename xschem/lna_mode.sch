v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LG buffer} 0 -380 0 0 0.2 0.2 {}
T {CGA = EN: charges its
1.4 pF in well under 1 ns} 240 -380 0 0 0.2 0.2 {}
T {CGB = EN and not LG} 560 -380 0 0 0.2 0.2 {}
T {CGC = EN and LG} 880 -380 0 0 0.2 0.2 {}
T {1.4 pF RF grounds of the cascode gates,
each placed against its own group's gate ring} 240 280 0 0 0.2 0.2 {}
T {Each driver charges its RF ground (CAPx), and a 20 ohm rppd
(one bar 10 um wide, 0.5 um long) joins it to the gates (CGx).
It damps the route inductance in series with the RF ground,
which turns the gate inductive near 20 GHz: without it K falls
below 1 at about 35 pH, with it K stays above 1.8 at 0.1 nH} 240 330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=ENB}
C {devices/ipin.sym} -200 -260 0 0 {name=p2 lab=LG}
C {devices/opin.sym} -200 -220 2 0 {name=p3 lab=CGA}
C {devices/opin.sym} -200 -180 2 0 {name=p4 lab=CGB}
C {devices/opin.sym} -200 -140 2 0 {name=p5 lab=CGC}
C {devices/iopin.sym} -200 -100 2 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -60 2 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mlgp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p8 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p9 lab=LG}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p10 lab=LGB}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p11 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=Mlgn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p12 lab=LGB}
C {devices/lab_pin.sym} -20 -40 0 0 {name=p13 lab=LG}
C {devices/lab_pin.sym} 20 -10 0 1 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 20 -40 0 1 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=Mpa
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 -230 0 1 {name=p16 lab=VDD}
C {devices/lab_pin.sym} 300 -200 0 0 {name=p17 lab=ENB}
C {devices/lab_pin.sym} 340 -170 0 1 {name=p18 lab=CAPA}
C {devices/lab_pin.sym} 340 -200 0 1 {name=p19 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -40 0 0 {name=Mna
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 -70 0 1 {name=p20 lab=CAPA}
C {devices/lab_pin.sym} 300 -40 0 0 {name=p21 lab=ENB}
C {devices/lab_pin.sym} 340 -10 0 1 {name=p22 lab=VSS}
C {devices/lab_pin.sym} 340 -40 0 1 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -260 0 0 {name=Mpb1
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 -290 0 1 {name=p24 lab=VDD}
C {devices/lab_pin.sym} 620 -260 0 0 {name=p25 lab=ENB}
C {devices/lab_pin.sym} 660 -230 0 1 {name=p26 lab=NB}
C {devices/lab_pin.sym} 660 -260 0 1 {name=p27 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -160 0 0 {name=Mpb2
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 -190 0 1 {name=p28 lab=NB}
C {devices/lab_pin.sym} 620 -160 0 0 {name=p29 lab=LG}
C {devices/lab_pin.sym} 660 -130 0 1 {name=p30 lab=CAPB}
C {devices/lab_pin.sym} 660 -160 0 1 {name=p31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=Mnb1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=p32 lab=CAPB}
C {devices/lab_pin.sym} 580 -40 0 0 {name=p33 lab=ENB}
C {devices/lab_pin.sym} 620 -10 0 1 {name=p34 lab=VSS}
C {devices/lab_pin.sym} 620 -40 0 1 {name=p35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -40 0 0 {name=Mnb2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 -70 0 1 {name=p36 lab=CAPB}
C {devices/lab_pin.sym} 700 -40 0 0 {name=p37 lab=LG}
C {devices/lab_pin.sym} 740 -10 0 1 {name=p38 lab=VSS}
C {devices/lab_pin.sym} 740 -40 0 1 {name=p39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -260 0 0 {name=Mpc1
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 980 -290 0 1 {name=p40 lab=VDD}
C {devices/lab_pin.sym} 940 -260 0 0 {name=p41 lab=ENB}
C {devices/lab_pin.sym} 980 -230 0 1 {name=p42 lab=NC}
C {devices/lab_pin.sym} 980 -260 0 1 {name=p43 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -160 0 0 {name=Mpc2
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 980 -190 0 1 {name=p44 lab=NC}
C {devices/lab_pin.sym} 940 -160 0 0 {name=p45 lab=LGB}
C {devices/lab_pin.sym} 980 -130 0 1 {name=p46 lab=CAPC}
C {devices/lab_pin.sym} 980 -160 0 1 {name=p47 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -40 0 0 {name=Mnc1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 940 -70 0 1 {name=p48 lab=CAPC}
C {devices/lab_pin.sym} 900 -40 0 0 {name=p49 lab=ENB}
C {devices/lab_pin.sym} 940 -10 0 1 {name=p50 lab=VSS}
C {devices/lab_pin.sym} 940 -40 0 1 {name=p51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -40 0 0 {name=Mnc2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=p52 lab=CAPC}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=p53 lab=LGB}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=p54 lab=VSS}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=p55 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=Cga
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=p56 lab=CAPA}
C {sg13g2_pr/rppd.sym} 320 110 0 0 {name=Rga
w=10e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 320 80 0 0 {name=p62 lab=CGA}
C {devices/lab_pin.sym} 320 140 0 0 {name=p63 lab=CAPA}
C {devices/lab_pin.sym} 320 230 0 0 {name=p57 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 200 0 0 {name=Cgb
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 640 170 0 0 {name=p58 lab=CAPB}
C {sg13g2_pr/rppd.sym} 640 110 0 0 {name=Rgb
w=10e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 640 80 0 0 {name=p64 lab=CGB}
C {devices/lab_pin.sym} 640 140 0 0 {name=p65 lab=CAPB}
C {devices/lab_pin.sym} 640 230 0 0 {name=p59 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=Cgc
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=p60 lab=CAPC}
C {sg13g2_pr/rppd.sym} 960 110 0 0 {name=Rgc
w=10e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 960 80 0 0 {name=p66 lab=CGC}
C {devices/lab_pin.sym} 960 140 0 0 {name=p67 lab=CAPC}
C {devices/lab_pin.sym} 960 230 0 0 {name=p61 lab=VSS}
C {devices/ipin.sym} -200 -20 0 0 {name=p480 lab=LP}
C {devices/opin.sym} -200 20 2 0 {name=p481 lab=LPE}
T {LP gating: LPE = EN and LP, low in power-down} 0 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mlpp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=p501
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=p502
sig_type=std_logic
lab=LPB}
C {devices/lab_pin.sym} -20 500 0 0 {name=p503
sig_type=std_logic
lab=LP}
C {devices/lab_pin.sym} 20 500 0 1 {name=p504
sig_type=std_logic
lab=VDD}
T {LP buffer, smallest sizes:
it drives the NOR alone} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Mlpn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=p505
sig_type=std_logic
lab=LPB}
C {devices/lab_pin.sym} 20 690 0 1 {name=p506
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} -20 660 0 0 {name=p507
sig_type=std_logic
lab=LP}
C {devices/lab_pin.sym} 20 660 0 1 {name=p508
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 500 0 0 {name=Mlep1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 470 0 1 {name=p509
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 340 530 0 1 {name=p510
sig_type=std_logic
lab=NL}
C {devices/lab_pin.sym} 300 500 0 0 {name=p511
sig_type=std_logic
lab=ENB}
C {devices/lab_pin.sym} 340 500 0 1 {name=p512
sig_type=std_logic
lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 620 0 0 {name=Mlep2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 590 0 1 {name=p513
sig_type=std_logic
lab=NL}
C {devices/lab_pin.sym} 340 650 0 1 {name=p514
sig_type=std_logic
lab=LPE}
C {devices/lab_pin.sym} 300 620 0 0 {name=p515
sig_type=std_logic
lab=LPB}
C {devices/lab_pin.sym} 340 620 0 1 {name=p516
sig_type=std_logic
lab=VDD}
T {NOR of ENB and LPB, 2 um PMOS in series:
LPE drives 10 um of switch gate and
the edge detector in about 0.1 ns} 260 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=Mlen1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=p517
sig_type=std_logic
lab=LPE}
C {devices/lab_pin.sym} 660 690 0 1 {name=p518
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 620 660 0 0 {name=p519
sig_type=std_logic
lab=ENB}
C {devices/lab_pin.sym} 660 660 0 1 {name=p520
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 0 {name=Mlen2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 630 0 1 {name=p521
sig_type=std_logic
lab=LPE}
C {devices/lab_pin.sym} 900 690 0 1 {name=p522
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 860 660 0 0 {name=p523
sig_type=std_logic
lab=LPB}
C {devices/lab_pin.sym} 900 660 0 1 {name=p524
sig_type=std_logic
lab=VSS}
