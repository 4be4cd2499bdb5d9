v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -400 -260 2 0 {name=p2 lab=NF}
C {devices/iopin.sym} -400 -220 2 0 {name=p3 lab=S}
C {devices/opin.sym} -400 -180 2 0 {name=p4 lab=D}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=LG}
C {devices/ipin.sym} -400 -80 0 0 {name=p44 lab=LP}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=IREF}
C {devices/iopin.sym} -400 -20 2 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 20 2 0 {name=p9 lab=VSS}
C {lna_oneshot.sym} 0 0 0 0 {name=xoneshot}
C {devices/lab_pin.sym} -100 0 0 0 {name=p10 lab=EN}
C {devices/lab_pin.sym} 100 -40 0 1 {name=p11 lab=ENB}
C {devices/lab_pin.sym} 100 0 0 1 {name=p12 lab=PRE}
C {devices/lab_pin.sym} 100 40 0 1 {name=p13 lab=PREB}
C {devices/lab_pin.sym} 0 -100 0 0 {name=p14 lab=VDD}
C {devices/lab_pin.sym} 0 180 0 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 100 80 0 1 {name=p40 lab=BOOST}
C {devices/lab_pin.sym} 100 120 0 1 {name=p41 lab=BOOSTL}
C {lna_bias.sym} 400 0 0 0 {name=xbias}
C {devices/lab_pin.sym} 300 -60 0 0 {name=p16 lab=IREF}
C {devices/lab_pin.sym} 500 20 0 1 {name=p17 lab=G}
C {devices/lab_pin.sym} 300 -20 0 0 {name=p18 lab=ENB}
C {devices/lab_pin.sym} 300 20 0 0 {name=p19 lab=PRE}
C {devices/lab_pin.sym} 300 60 0 0 {name=p20 lab=PREB}
C {devices/lab_pin.sym} 400 -120 0 0 {name=p21 lab=VDD}
C {devices/lab_pin.sym} 400 200 0 0 {name=p22 lab=VSS}
C {devices/lab_pin.sym} 300 100 0 0 {name=p42 lab=BOOST}
C {devices/lab_pin.sym} 300 140 0 0 {name=p43 lab=BOOSTL}
C {lna_mode.sym} 400 -400 0 0 {name=xmode}
C {devices/lab_pin.sym} 300 -420 0 0 {name=p23 lab=ENB}
C {devices/lab_pin.sym} 300 -380 0 0 {name=p24 lab=LG}
C {devices/lab_pin.sym} 500 -440 0 1 {name=p25 lab=CGA}
C {devices/lab_pin.sym} 500 -400 0 1 {name=p26 lab=CGB}
C {devices/lab_pin.sym} 500 -360 0 1 {name=p27 lab=CGC}
C {devices/lab_pin.sym} 400 -520 0 0 {name=p28 lab=VDD}
C {devices/lab_pin.sym} 400 -280 0 0 {name=p29 lab=VSS}
C {lna_cascode.sym} 800 -200 0 0 {name=xcascode}
C {devices/lab_pin.sym} 700 -140 0 0 {name=p30 lab=G}
C {devices/lab_pin.sym} 900 -140 0 1 {name=p31 lab=NF}
C {devices/lab_pin.sym} 900 -100 0 1 {name=p32 lab=S}
C {devices/lab_pin.sym} 900 -180 0 1 {name=p33 lab=X}
C {devices/lab_pin.sym} 900 -220 0 1 {name=p34 lab=D}
C {devices/lab_pin.sym} 700 -260 0 0 {name=p35 lab=CGA}
C {devices/lab_pin.sym} 700 -220 0 0 {name=p36 lab=CGB}
C {devices/lab_pin.sym} 700 -180 0 0 {name=p37 lab=CGC}
C {devices/lab_pin.sym} 800 -340 0 0 {name=p38 lab=VDD}
C {devices/lab_pin.sym} 800 -60 0 0 {name=p39 lab=VSS}
C {devices/lab_pin.sym} 300 -340 0 0 {name=p45 lab=LP}
C {devices/lab_pin.sym} 500 -320 0 1 {name=p46 lab=LPE}
C {devices/lab_pin.sym} -100 40 0 0 {name=p47 lab=LPE}
C {devices/lab_pin.sym} 300 160 0 0 {name=p48 lab=LPE}
