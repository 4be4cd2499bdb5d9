v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {estimated wire load until the core is drawn} 160 410 0 0 0.2 0.2 {}
N -200 0 -100 0 {lab=EN}
N 100 -40 200 -40 {lab=ENB}
N 200 -40 300 -40 {lab=ENB}
N 100 0 200 0 {lab=PRE}
N 200 0 300 0 {lab=PRE}
N 100 40 200 40 {lab=PREB}
N 200 40 300 40 {lab=PREB}
N 0 -100 0 -130 {lab=VDD}
N 0 100 0 130 {lab=VSS}
N -200 -240 200 -240 {lab=IREF}
N 200 -240 200 -80 {lab=IREF}
N 200 -80 300 -80 {lab=IREF}
N 400 -140 400 -170 {lab=VDD}
N 400 100 400 130 {lab=VSS}
N 500 -40 600 -40 {lab=CG}
N 600 -40 700 -40 {lab=CG}
N 500 0 600 0 {lab=G}
N 600 0 700 0 {lab=G}
N -200 200 600 200 {lab=G}
N 600 200 600 0 {lab=G}
N 800 100 800 130 {lab=VSS}
N 900 -80 1120 -80 {lab=D}
N 900 -40 980 -40 {lab=X}
N 900 0 1120 0 {lab=NF}
N 900 40 1120 40 {lab=S}
N 180 310 180 290 {lab=G}
N 180 370 180 390 {lab=VSS}
N 320 310 320 290 {lab=X}
N 320 370 320 390 {lab=VSS}
N 460 310 460 290 {lab=S}
N 460 370 460 390 {lab=VSS}
N 600 310 600 290 {lab=D}
N 600 370 600 390 {lab=VSS}
N 740 310 740 290 {lab=NF}
N 740 370 740 390 {lab=VSS}
N 880 310 880 290 {lab=IREF}
N 880 370 880 390 {lab=VSS}
C {devices/ipin.sym} -200 200 0 0 {name=p1
lab=G}
C {devices/iopin.sym} 1120 0 0 0 {name=p2
lab=NF}
C {devices/iopin.sym} 1120 40 0 0 {name=p3
lab=S}
C {devices/opin.sym} 1120 -80 0 0 {name=p4
lab=D}
C {devices/ipin.sym} -200 0 0 0 {name=p5
lab=EN}
C {devices/ipin.sym} -200 -240 0 0 {name=p6
lab=IREF}
C {devices/iopin.sym} -220 -320 2 0 {name=p7
lab=VDD}
C {devices/iopin.sym} -220 300 2 0 {name=p8
lab=VSS}
C {lna_oneshot.sym} 0 0 0 0 {name=xoneshot}
C {lna_bias.sym} 400 -20 0 0 {name=xbias}
C {lna_cascode.sym} 800 -20 0 0 {name=xcascode}
C {devices/lab_pin.sym} 200 -40 0 0 {name=p9
sig_type=std_logic
lab=ENB}
C {devices/lab_pin.sym} 200 0 0 0 {name=p10
sig_type=std_logic
lab=PRE}
C {devices/lab_pin.sym} 200 40 0 0 {name=p11
sig_type=std_logic
lab=PREB}
C {devices/lab_pin.sym} 0 -130 0 0 {name=p12
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 0 130 0 0 {name=p13
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 400 -170 0 0 {name=p14
sig_type=std_logic
lab=VDD}
C {devices/lab_pin.sym} 400 130 0 0 {name=p15
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 600 -40 0 0 {name=p16
sig_type=std_logic
lab=CG}
C {devices/lab_pin.sym} 800 130 0 0 {name=p17
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 980 -40 2 0 {name=p18
sig_type=std_logic
lab=X}
C {sg13g2_pr/cap_cpara.sym} 180 340 0 0 {name=Cwg
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 180 290 0 0 {name=p19
sig_type=std_logic
lab=G}
C {devices/lab_pin.sym} 180 390 0 0 {name=p20
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 340 0 0 {name=Cwx
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=p21
sig_type=std_logic
lab=X}
C {devices/lab_pin.sym} 320 390 0 0 {name=p22
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 340 0 0 {name=Cws
model=cparasitic
C=15f
spiceprefix=X}
C {devices/lab_pin.sym} 460 290 0 0 {name=p23
sig_type=std_logic
lab=S}
C {devices/lab_pin.sym} 460 390 0 0 {name=p24
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 340 0 0 {name=Cwd
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 0 {name=p25
sig_type=std_logic
lab=D}
C {devices/lab_pin.sym} 600 390 0 0 {name=p26
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 740 340 0 0 {name=Cwnf
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 0 {name=p27
sig_type=std_logic
lab=NF}
C {devices/lab_pin.sym} 740 390 0 0 {name=p28
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 340 0 0 {name=Cwvb
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 880 290 0 0 {name=p29
sig_type=std_logic
lab=IREF}
C {devices/lab_pin.sym} 880 390 0 0 {name=p30
sig_type=std_logic
lab=VSS}
