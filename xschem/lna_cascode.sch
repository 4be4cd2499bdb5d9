v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: 4 PCells of 4 x 10 um. Wide fingers keep the
extracted device count, and the transients' CPU time, low;
160 um at 8.5 mA puts wT*Ls near 50 ohm with Cex} -40 -420 0 0 0.2 0.2 {}
T {cascode groups at L 0.2 um, gds2/gm2 low for S12.
M2A quarter width, always on; M2B with M2A in high gain;
M2C steers 3/4 of the current to VDD in low gain} 440 -420 0 0 0.2 0.2 {}
T {0.15 pF: gate C near 0.3 pF
keeps Lg short and S11 flat} -40 380 0 0 0.2 0.2 {}
T {0.28 pF, well above Cgd1: branch series
resonance near 2 GHz, below the band} 260 380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -200 -260 2 0 {name=p2 lab=NF}
C {devices/iopin.sym} -200 -220 2 0 {name=p3 lab=S}
C {devices/iopin.sym} -200 -180 2 0 {name=p4 lab=X}
C {devices/opin.sym} -200 -140 2 0 {name=p5 lab=D}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=CGA}
C {devices/ipin.sym} -200 -60 0 0 {name=p7 lab=CGB}
C {devices/ipin.sym} -200 -20 0 0 {name=p8 lab=CGC}
C {devices/iopin.sym} -200 20 2 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 60 2 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 200 0 0 {name=M1a
l=0.13u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=p11 lab=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=p12 lab=G}
C {devices/lab_pin.sym} 20 230 0 1 {name=p13 lab=S}
C {devices/lab_pin.sym} 20 200 0 1 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 200 0 0 {name=M1b
l=0.13u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 170 0 1 {name=p15 lab=X}
C {devices/lab_pin.sym} 140 200 0 0 {name=p16 lab=G}
C {devices/lab_pin.sym} 180 230 0 1 {name=p17 lab=S}
C {devices/lab_pin.sym} 180 200 0 1 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 320 200 0 0 {name=M1c
l=0.13u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=p19 lab=X}
C {devices/lab_pin.sym} 300 200 0 0 {name=p20 lab=G}
C {devices/lab_pin.sym} 340 230 0 1 {name=p21 lab=S}
C {devices/lab_pin.sym} 340 200 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 480 200 0 0 {name=M1d
l=0.13u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=p23 lab=X}
C {devices/lab_pin.sym} 460 200 0 0 {name=p24 lab=G}
C {devices/lab_pin.sym} 500 230 0 1 {name=p25 lab=S}
C {devices/lab_pin.sym} 500 200 0 1 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -200 0 0 {name=M2A
l=0.2u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p27 lab=D}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p28 lab=CGA}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p29 lab=X}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p30 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 -200 0 0 {name=M2Ba
l=0.2u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 -230 0 1 {name=p31 lab=D}
C {devices/lab_pin.sym} 140 -200 0 0 {name=p32 lab=CGB}
C {devices/lab_pin.sym} 180 -170 0 1 {name=p33 lab=X}
C {devices/lab_pin.sym} 180 -200 0 1 {name=p34 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 320 -200 0 0 {name=M2Bb
l=0.2u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 -230 0 1 {name=p35 lab=D}
C {devices/lab_pin.sym} 300 -200 0 0 {name=p36 lab=CGB}
C {devices/lab_pin.sym} 340 -170 0 1 {name=p37 lab=X}
C {devices/lab_pin.sym} 340 -200 0 1 {name=p38 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 480 -200 0 0 {name=M2Bc
l=0.2u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 1 {name=p39 lab=D}
C {devices/lab_pin.sym} 460 -200 0 0 {name=p40 lab=CGB}
C {devices/lab_pin.sym} 500 -170 0 1 {name=p41 lab=X}
C {devices/lab_pin.sym} 500 -200 0 1 {name=p42 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 640 -200 0 0 {name=M2Ca
l=0.2u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 -230 0 1 {name=p43 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 0 {name=p44 lab=CGC}
C {devices/lab_pin.sym} 660 -170 0 1 {name=p45 lab=X}
C {devices/lab_pin.sym} 660 -200 0 1 {name=p46 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 -200 0 0 {name=M2Cb
l=0.2u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=p47 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=p48 lab=CGC}
C {devices/lab_pin.sym} 820 -170 0 1 {name=p49 lab=X}
C {devices/lab_pin.sym} 820 -200 0 1 {name=p50 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 960 -200 0 0 {name=M2Cc
l=0.2u
w=40u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
C {devices/lab_pin.sym} 980 -230 0 1 {name=p51 lab=VDD}
C {devices/lab_pin.sym} 940 -200 0 0 {name=p52 lab=CGC}
C {devices/lab_pin.sym} 980 -170 0 1 {name=p53 lab=X}
C {devices/lab_pin.sym} 980 -200 0 1 {name=p54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 40 340 0 0 {name=Cex
model=cap_cmim
w=8.76e-6
l=8.76e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 40 310 0 0 {name=p55 lab=G}
C {devices/lab_pin.sym} 40 370 0 0 {name=p56 lab=S}
C {sg13g2_pr/cap_cmim.sym} 320 340 0 0 {name=Cf
model=cap_cmim
w=17.43e-6
l=17.43e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 310 0 0 {name=p57 lab=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=p58 lab=NF}
