v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {80 x 2 um: 7 to 8 mA puts wT*Ls at 50 ohm
with Cex; finger of MB} 430 45 0 0 0.2 0.2 {}
T {width of M1, L 0.2 um keeps gds2/gm2
low for S12} 430 -150 0 0 0.2 0.2 {}
T {0.176 pF: gate C near 0.3 pF
keeps Lg at 2.8 nH and S11
at the band edges} 40 30 0 0 0.2 0.2 {}
T {0.271 pF, 3 x Cgd1: branch series
resonance at 2.5 GHz, below the band} 720 -5 0 0 0.2 0.2 {}
T {2 pF: RF ground of the
cascode gate} 60 -170 0 0 0.2 0.2 {}
N 420 -230 420 -270 {lab=D}
N 420 -270 880 -270 {lab=D}
N 420 -170 420 -100 {lab=X}
N 420 -100 420 -30 {lab=X}
N 420 -100 700 -100 {lab=X}
N 700 -100 880 -100 {lab=X}
N 700 -100 700 -70 {lab=X}
N 700 -10 700 40 {lab=NF}
N 700 40 880 40 {lab=NF}
N 0 0 260 0 {lab=G}
N 260 0 380 0 {lab=G}
N 260 0 260 20 {lab=G}
N 260 80 260 120 {lab=S}
N 260 120 420 120 {lab=S}
N 420 30 420 120 {lab=S}
N 420 120 880 120 {lab=S}
N 0 -200 280 -200 {lab=CG}
N 280 -200 380 -200 {lab=CG}
N 280 -200 280 -190 {lab=CG}
N 280 -130 280 -110 {lab=VSS}
N 420 -200 520 -200 {lab=VSS}
N 420 0 520 0 {lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p1
lab=G}
C {devices/iopin.sym} 880 40 0 0 {name=p2
lab=NF}
C {devices/iopin.sym} 880 120 0 0 {name=p3
lab=S}
C {devices/iopin.sym} 880 -100 0 0 {name=p4
lab=X}
C {devices/opin.sym} 880 -270 0 0 {name=p5
lab=D}
C {devices/ipin.sym} 0 -200 0 0 {name=p6
lab=CG}
C {devices/iopin.sym} -20 200 2 0 {name=p7
lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M2
l=0.2u
w=160u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1
l=0.13u
w=160u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 50 0 0 {name=Cex
model=cap_cmim
w=10.78e-6
l=10.78e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -40 0 0 {name=Cf
model=cap_cmim
w=13.39e-6
l=13.39e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 -160 0 0 {name=Ccg
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 280 -110 0 0 {name=p8
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 520 -200 2 0 {name=p9
sig_type=std_logic
lab=VSS}
C {devices/lab_pin.sym} 520 0 2 0 {name=p10
sig_type=std_logic
lab=VSS}
