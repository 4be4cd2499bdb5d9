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
T {0.72 pF: PRE covers BOOST and
three clean-up time constants} 755 205 0 0 0.2 0.2 {}
T {empties Cd in under 2 ns
after a short power-down} 950 215 0 0 0.2 0.2 {}
T {NOR: PRE from the end of BOOST
until DLY crosses} 1450 160 0 0 0.2 0.2 {}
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
w=22e-6
l=22e-6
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
lab=DLYB2}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=p31
sig_type=std_logic
lab=DLY}
C {devices/lab_pin.sym} 1400 80 0 0 {name=p32
sig_type=std_logic
lab=DLYB2}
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
C {devices/lab_pin.sym} 1440 -110 2 0 {name=p39
sig_type=std_logic
lab=NOR2}
C {devices/opin.sym} 2200 60 0 0 {name=p40
lab=BOOST}
C {devices/opin.sym} 2200 100 0 0 {name=p41
lab=BOOSTL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -400 0 0 {name=Mp5
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 -430 2 0 {name=p42
sig_type=std_logic
lab=NOR1}
C {devices/lab_pin.sym} 1440 -370 2 0 {name=p43
sig_type=std_logic
lab=NOR2}
C {devices/lab_pin.sym} 1400 -400 0 0 {name=p44
sig_type=std_logic
lab=BOOST}
C {devices/lab_pin.sym} 1440 -400 2 0 {name=p45
sig_type=std_logic
lab=VDD}
T {keeps the bypass open
while BOOST is high} 1360 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -400 0 0 {name=Mn5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -430 2 0 {name=p46
sig_type=std_logic
lab=PRE}
C {devices/lab_pin.sym} 1700 -370 2 0 {name=p47
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=p48
sig_type=std_logic
lab=BOOST}
C {devices/lab_pin.sym} 1700 -400 2 0 {name=p49
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 620 500 0 0 {name=Rd2
w=0.5e-6
l=96e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 620 470 2 0 {name=p50
sig_type=std_logic
lab=END}
C {devices/lab_pin.sym} 620 530 2 0 {name=p51
sig_type=std_logic
lab=DLY2}
T {50 kOhm} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 620 0 0 {name=Cd2
model=cap_cmim
w=9.96e-6
l=9.96e-6
spiceprefix=X
m=1}
C {devices/lab_pin.sym} 740 590 2 0 {name=p52
sig_type=std_logic
lab=DLY2}
C {devices/lab_pin.sym} 740 650 2 0 {name=p53
sig_type=std_logic
lab=VSS}
T {0.15 pF: BOOST about 9.6 ns at tt,
drawn; 9.96 um against the wiring
that the LP cells added on DLY2} 760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 620 0 0 {name=Mrst2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 940 590 2 0 {name=p54
sig_type=std_logic
lab=DLY2}
C {devices/lab_pin.sym} 940 650 2 0 {name=p55
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 900 620 0 0 {name=p56
sig_type=std_logic
lab=ENB}
C {devices/lab_pin.sym} 940 620 2 0 {name=p57
sig_type=std_logic
lab=VSS}
T {empties Cd2 in power-down} 860 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 420 0 0 {name=Mi4p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 390 2 0 {name=p58
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 1120 450 2 0 {name=p59
sig_type=std_logic
lab=DLYB2}
C {devices/lab_pin.sym} 1080 420 0 0 {name=p60
sig_type=std_logic
lab=DLY2}
C {devices/lab_pin.sym} 1120 420 2 0 {name=p61
sig_type=std_logic
lab=VDD}
T {PMOS three times the NMOS:
trips above half VDD} 1040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 580 0 0 {name=Mi4n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 550 2 0 {name=p62
sig_type=std_logic
lab=DLYB2}
C {devices/lab_pin.sym} 1120 610 2 0 {name=p63
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1080 580 0 0 {name=p64
sig_type=std_logic
lab=DLY2}
C {devices/lab_pin.sym} 1120 580 2 0 {name=p65
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 420 0 0 {name=Mp6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 2 0 {name=p66
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 1420 450 2 0 {name=p67
sig_type=std_logic
lab=BOOSTB}
C {devices/lab_pin.sym} 1380 420 0 0 {name=p68
sig_type=std_logic
lab=END}
C {devices/lab_pin.sym} 1420 420 2 0 {name=p69
sig_type=std_logic
lab=VDD}
T {NAND: BOOST from EN until
DLY2 crosses} 1340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 420 0 0 {name=Mp7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 390 2 0 {name=p70
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 1580 450 2 0 {name=p71
sig_type=std_logic
lab=BOOSTB}
C {devices/lab_pin.sym} 1540 420 0 0 {name=p72
sig_type=std_logic
lab=DLYB2}
C {devices/lab_pin.sym} 1580 420 2 0 {name=p73
sig_type=std_logic
lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 580 0 0 {name=Mn6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 550 2 0 {name=p74
sig_type=std_logic
lab=BOOSTB}
C {devices/lab_pin.sym} 1420 610 2 0 {name=p75
sig_type=std_logic
lab=N6}
C {devices/lab_pin.sym} 1380 580 0 0 {name=p76
sig_type=std_logic
lab=END}
C {devices/lab_pin.sym} 1420 580 2 0 {name=p77
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=Mn7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 2 0 {name=p78
sig_type=std_logic
lab=N6}
C {devices/lab_pin.sym} 1420 750 2 0 {name=p79
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1380 720 0 0 {name=p80
sig_type=std_logic
lab=DLYB2}
C {devices/lab_pin.sym} 1420 720 2 0 {name=p81
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 420 0 0 {name=Mi5p
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 390 2 0 {name=p82
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 1820 450 2 0 {name=p83
sig_type=std_logic
lab=BOOST}
C {devices/lab_pin.sym} 1780 420 0 0 {name=p84
sig_type=std_logic
lab=BOOSTB}
C {devices/lab_pin.sym} 1820 420 2 0 {name=p85
sig_type=std_logic
lab=VDD}
T {drives Mbsw and Mpu} 1740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 580 0 0 {name=Mi5n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 2 0 {name=p86
sig_type=std_logic
lab=BOOST}
C {devices/lab_pin.sym} 1820 610 2 0 {name=p87
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1780 580 0 0 {name=p88
sig_type=std_logic
lab=BOOSTB}
C {devices/lab_pin.sym} 1820 580 2 0 {name=p89
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 420 0 0 {name=Mi6p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 390 2 0 {name=p90
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 2020 450 2 0 {name=p91
sig_type=std_logic
lab=BOOSTD}
C {devices/lab_pin.sym} 1980 420 0 0 {name=p92
sig_type=std_logic
lab=BOOST}
C {devices/lab_pin.sym} 2020 420 2 0 {name=p93
sig_type=std_logic
lab=VDD}
T {two stages: the leg opens
after the source} 1940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 580 0 0 {name=Mi6n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 550 2 0 {name=p94
sig_type=std_logic
lab=BOOSTD}
C {devices/lab_pin.sym} 2020 610 2 0 {name=p95
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1980 580 0 0 {name=p96
sig_type=std_logic
lab=BOOST}
C {devices/lab_pin.sym} 2020 580 2 0 {name=p97
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 420 0 0 {name=Mi7p
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2220 390 2 0 {name=p98
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 2220 450 2 0 {name=p99
sig_type=std_logic
lab=BOOSTL}
C {devices/lab_pin.sym} 2180 420 0 0 {name=p100
sig_type=std_logic
lab=BOOSTD}
C {devices/lab_pin.sym} 2220 420 2 0 {name=p101
sig_type=std_logic
lab=VDD}
T {drives Mlsw} 2140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 580 0 0 {name=Mi7n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2220 550 2 0 {name=p102
sig_type=std_logic
lab=BOOSTL}
C {devices/lab_pin.sym} 2220 610 2 0 {name=p103
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 2180 580 0 0 {name=p104
sig_type=std_logic
lab=BOOSTD}
C {devices/lab_pin.sym} 2220 580 2 0 {name=p105
sig_type=std_logic
lab=VSS}
C {devices/ipin.sym} -160 900 0 0 {name=p700 lab=LPE}
T {LP edge detector: a pulse P on each edge of LPE
empties Cd and Cd2, so BOOST and PRE run again} 0 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mleip
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=p701
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 20 930 0 1 {name=p702
sig_type=std_logic
lab=LPEB}
C {devices/lab_pin.sym} -20 900 0 0 {name=p703
sig_type=std_logic
lab=LPE}
C {devices/lab_pin.sym} 20 900 0 1 {name=p704
sig_type=std_logic
lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=Mlein
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=p705
sig_type=std_logic
lab=LPEB}
C {devices/lab_pin.sym} 20 1090 0 1 {name=p706
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} -20 1060 0 0 {name=p707
sig_type=std_logic
lab=LPE}
C {devices/lab_pin.sym} 20 1060 0 1 {name=p708
sig_type=std_logic
lab=VSS}
T {LPEB: drives Rlp and
two XOR inputs} -60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 980 0 0 {name=Rlp
w=0.5e-6
l=40e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 300 950 0 1 {name=p709
sig_type=std_logic
lab=LPEB}
C {devices/lab_pin.sym} 300 1010 0 1 {name=p710
sig_type=std_logic
lab=LPR}
T {about 21 kOhm with Clp:
RC about 2 ns} 320 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1100 0 0 {name=Clp
model=cap_cmim
w=8e-6
l=8e-6
spiceprefix=X
m=1}
C {devices/lab_pin.sym} 420 1070 0 1 {name=p711
sig_type=std_logic
lab=LPR}
C {devices/lab_pin.sym} 420 1130 0 1 {name=p712
sig_type=std_logic
lab=VSS}
T {0.1 pF: P lasts 1.7 to 2 ns at tt,
Cd and Cd2 are empty inside it} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Mld1p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=p713
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 620 930 0 1 {name=p714
sig_type=std_logic
lab=LPD}
C {devices/lab_pin.sym} 580 900 0 0 {name=p715
sig_type=std_logic
lab=LPR}
C {devices/lab_pin.sym} 620 900 0 1 {name=p716
sig_type=std_logic
lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1060 0 0 {name=Mld1n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 1 {name=p717
sig_type=std_logic
lab=LPD}
C {devices/lab_pin.sym} 620 1090 0 1 {name=p718
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 580 1060 0 0 {name=p719
sig_type=std_logic
lab=LPR}
C {devices/lab_pin.sym} 620 1060 0 1 {name=p720
sig_type=std_logic
lab=VSS}
T {LPE delayed, then its complement;
sharp edges for the XOR} 540 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=Mld2p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 1 {name=p721
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 860 930 0 1 {name=p722
sig_type=std_logic
lab=LPDB}
C {devices/lab_pin.sym} 820 900 0 0 {name=p723
sig_type=std_logic
lab=LPD}
C {devices/lab_pin.sym} 860 900 0 1 {name=p724
sig_type=std_logic
lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1060 0 0 {name=Mld2n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 860 1030 0 1 {name=p725
sig_type=std_logic
lab=LPDB}
C {devices/lab_pin.sym} 860 1090 0 1 {name=p726
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 820 1060 0 0 {name=p727
sig_type=std_logic
lab=LPD}
C {devices/lab_pin.sym} 860 1060 0 1 {name=p728
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 860 0 0 {name=Mxp1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 1 {name=p729
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 1120 890 0 1 {name=p730
sig_type=std_logic
lab=NX1}
C {devices/lab_pin.sym} 1080 860 0 0 {name=p731
sig_type=std_logic
lab=LPEB}
C {devices/lab_pin.sym} 1120 860 0 1 {name=p732
sig_type=std_logic
lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=Mxp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 930 0 1 {name=p733
sig_type=std_logic
lab=NX1}
C {devices/lab_pin.sym} 1120 990 0 1 {name=p734
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 1080 960 0 0 {name=p735
sig_type=std_logic
lab=LPD}
C {devices/lab_pin.sym} 1120 960 0 1 {name=p736
sig_type=std_logic
lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 860 0 0 {name=Mxp3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1360 830 0 1 {name=p737
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 1360 890 0 1 {name=p738
sig_type=std_logic
lab=NX2}
C {devices/lab_pin.sym} 1320 860 0 0 {name=p739
sig_type=std_logic
lab=LPE}
C {devices/lab_pin.sym} 1360 860 0 1 {name=p740
sig_type=std_logic
lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 960 0 0 {name=Mxp4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1360 930 0 1 {name=p741
sig_type=std_logic
lab=NX2}
C {devices/lab_pin.sym} 1360 990 0 1 {name=p742
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 1320 960 0 0 {name=p743
sig_type=std_logic
lab=LPDB}
C {devices/lab_pin.sym} 1360 960 0 1 {name=p744
sig_type=std_logic
lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1140 0 0 {name=Mxn1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1110 0 1 {name=p745
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=p746
sig_type=std_logic
lab=NY1}
C {devices/lab_pin.sym} 1080 1140 0 0 {name=p747
sig_type=std_logic
lab=LPE}
C {devices/lab_pin.sym} 1120 1140 0 1 {name=p748
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1240 0 0 {name=Mxn2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1210 0 1 {name=p749
sig_type=std_logic
lab=NY1}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=p750
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1080 1240 0 0 {name=p751
sig_type=std_logic
lab=LPD}
C {devices/lab_pin.sym} 1120 1240 0 1 {name=p752
sig_type=std_logic
lab=VSS}
T {XOR of LPE and LPD, 2 um in each
stack: P drives 8 um of reset gates} 1040 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1140 0 0 {name=Mxn3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1360 1110 0 1 {name=p753
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 1360 1170 0 1 {name=p754
sig_type=std_logic
lab=NY2}
C {devices/lab_pin.sym} 1320 1140 0 0 {name=p755
sig_type=std_logic
lab=LPEB}
C {devices/lab_pin.sym} 1360 1140 0 1 {name=p756
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1240 0 0 {name=Mxn4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1360 1210 0 1 {name=p757
sig_type=std_logic
lab=NY2}
C {devices/lab_pin.sym} 1360 1270 0 1 {name=p758
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1320 1240 0 0 {name=p759
sig_type=std_logic
lab=LPDB}
C {devices/lab_pin.sym} 1360 1240 0 1 {name=p760
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1060 0 0 {name=Mrlp
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1660 1030 0 1 {name=p761
sig_type=std_logic
lab=DLY}
C {devices/lab_pin.sym} 1660 1090 0 1 {name=p762
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1620 1060 0 0 {name=p763
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 1660 1060 0 1 {name=p764
sig_type=std_logic
lab=VSS}
T {three times Mrst, so Cd is
empty well inside the pulse} 1580 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1060 0 0 {name=Mrlp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=p765
sig_type=std_logic
lab=DLY2}
C {devices/lab_pin.sym} 1920 1090 0 1 {name=p766
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 1880 1060 0 0 {name=p767
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 1920 1060 0 1 {name=p768
sig_type=std_logic
lab=VSS}
T {as Mrst2: Cd2 is a
fifth of Cd} 1840 1110 0 0 0.2 0.2 {}
