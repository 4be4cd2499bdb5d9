v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2.3 um against M1's 160 um: the narrow finger
copies about 85 times; at the end of M1's row} -50 85 0 0 0.2 0.2 {}
T {holds VB low in power-down,
behind the open pin switch} 230 85 0 0 0.2 0.2 {}
T {11 kOhm: gate tau about 35 ns
if the precharge falls short} 990 80 0 0 0.2 0.2 {}
T {bypass gate, narrow so that it costs
under 1 dB while PRE is high; PMOS well on VB} 510 80 0 0 0.2 0.2 {}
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
N 980 -30 980 -60 {lab=VB}
N 500 -60 760 -60 {lab=VB}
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
C {devices/lab_pin.sym} -220 -60 0 0 {name=p1
sig_type=std_logic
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
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=Mbp
l=0.13u
w=4u
ng=2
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
C {devices/lab_pin.sym} 220 -60 2 0 {name=p21
sig_type=std_logic
lab=VB}
C {devices/lab_pin.sym} 980 -60 2 0 {name=p22
sig_type=std_logic
lab=VB}
C {devices/lab_pin.sym} 500 -60 0 0 {name=p23
sig_type=std_logic
lab=VB}
C {devices/iopin.sym} -220 -400 2 0 {name=p24
lab=IREF}
C {devices/ipin.sym} -200 380 0 0 {name=p25
lab=BOOST}
C {devices/ipin.sym} -200 420 0 0 {name=p26
lab=BOOSTL}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=Msw
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -80 -430 2 0 {name=p27
sig_type=std_logic
lab=IREF}
C {devices/lab_pin.sym} -80 -370 2 0 {name=p28
sig_type=std_logic
lab=VB}
C {devices/lab_pin.sym} -120 -400 0 0 {name=p29
sig_type=std_logic
lab=ENB}
C {devices/lab_pin.sym} -80 -400 2 0 {name=p30
sig_type=std_logic
lab=VDD}
T {pin switch: 37 mV at 100 uA
at ss_cold; open in power-down} -160 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=Mbs
l=0.35u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 470 2 0 {name=p33
sig_type=std_logic
lab=PD}
C {devices/lab_pin.sym} 120 530 2 0 {name=p34
sig_type=std_logic
lab=SB}
C {devices/lab_pin.sym} 80 500 0 0 {name=p35
sig_type=std_logic
lab=VB}
C {devices/lab_pin.sym} 120 500 2 0 {name=p36
sig_type=std_logic
lab=VSS}
T {boost source: several IREF,
same W and L as Mleg} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=Mbsw
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 670 2 0 {name=p37
sig_type=std_logic
lab=SB}
C {devices/lab_pin.sym} 120 730 2 0 {name=p38
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 80 700 0 0 {name=p39
sig_type=std_logic
lab=BOOST}
C {devices/lab_pin.sym} 120 700 2 0 {name=p40
sig_type=std_logic
lab=VSS}
T {source switch, opens first} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=Mpd
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 470 2 0 {name=p41
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 420 530 2 0 {name=p42
sig_type=std_logic
lab=PDQ}
C {devices/lab_pin.sym} 380 500 0 0 {name=p43
sig_type=std_logic
lab=PD}
C {devices/lab_pin.sym} 420 500 2 0 {name=p44
sig_type=std_logic
lab=VDD}
T {diode of the boost mirror through Mc;
short and narrow to keep Mpo's drain
capacitance off G} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=Mpo
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 470 2 0 {name=p45
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 720 530 2 0 {name=p46
sig_type=std_logic
lab=G}
C {devices/lab_pin.sym} 680 500 0 0 {name=p47
sig_type=std_logic
lab=PD}
C {devices/lab_pin.sym} 720 500 2 0 {name=p48
sig_type=std_logic
lab=VDD}
T {1:1 copy into G, off when
PD is pulled to VDD} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=Mpu
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 670 2 0 {name=p49
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 420 730 2 0 {name=p50
sig_type=std_logic
lab=PD}
C {devices/lab_pin.sym} 380 700 0 0 {name=p51
sig_type=std_logic
lab=BOOST}
C {devices/lab_pin.sym} 420 700 2 0 {name=p52
sig_type=std_logic
lab=VDD}
T {turns the mirror off
when BOOST falls} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 500 0 0 {name=Mleg
l=0.35u
w=8u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 2 0 {name=p53
sig_type=std_logic
lab=G}
C {devices/lab_pin.sym} 1020 530 2 0 {name=p54
sig_type=std_logic
lab=SL}
C {devices/lab_pin.sym} 980 500 0 0 {name=p55
sig_type=std_logic
lab=G}
C {devices/lab_pin.sym} 1020 500 2 0 {name=p56
sig_type=std_logic
lab=VSS}
T {diode leg on G: sets G to VB
while the boost runs; small to
keep its gate off the RF node;
L 0.35 um, the longest the PCell
draws clean} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=Mlsw
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 2 0 {name=p57
sig_type=std_logic
lab=SL}
C {devices/lab_pin.sym} 1020 730 2 0 {name=p58
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 980 700 0 0 {name=p59
sig_type=std_logic
lab=BOOSTL}
C {devices/lab_pin.sym} 1020 700 2 0 {name=p60
sig_type=std_logic
lab=VSS}
T {opens after the source,
on BOOSTL} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mc
l=0.13u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 870 2 0 {name=p61
sig_type=std_logic
lab=PDQ}
C {devices/lab_pin.sym} 420 930 2 0 {name=p62
sig_type=std_logic
lab=PD}
C {devices/lab_pin.sym} 380 900 0 0 {name=p63
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 420 900 2 0 {name=p64
sig_type=std_logic
lab=VDD}
T {level shift: holds Mpd's drain near VB, so Mpd
and Mpo see the same VSD at every supply} 340 950 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 460 0 0 {name=p600 lab=LPE}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -80 1100 0 0 {name=MB2
l=0.13u
w=2.3u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} -60 1070 0 1 {name=p601
sig_type=std_logic
lab=VB}
C {devices/lab_pin.sym} -60 1130 0 1 {name=p602
sig_type=std_logic
lab=SLP}
C {devices/lab_pin.sym} -100 1100 0 0 {name=p603
sig_type=std_logic
lab=VB}
C {devices/lab_pin.sym} -60 1100 0 1 {name=p604
sig_type=std_logic
lab=VSS}
T {LP diode: equal to MB, so IREF
splits in two and M1 runs at half;
beside MB in the input row} -140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1200 0 0 {name=Mlp
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 240 1170 0 1 {name=p605
sig_type=std_logic
lab=SLP}
C {devices/lab_pin.sym} 240 1230 0 1 {name=p606
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 200 1200 0 0 {name=p607
sig_type=std_logic
lab=LPE}
C {devices/lab_pin.sym} 240 1200 0 1 {name=p608
sig_type=std_logic
lab=VSS}
T {LP switch, 10 um: 3.6 mV at 50 uA
at ss_cold, against MB's 682 mV} 160 1250 0 0 0.2 0.2 {}
