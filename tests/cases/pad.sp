* Matched 6.02 dB pi pad (voltage ratio exactly 1/2 between 50 ohm ports):
* shunt 50*(2+1)/(2-1) = 150 ohm, series 50*(2^2-1)/(2*2) = 37.5 ohm.
* At 290 K its noise figure equals its loss, 20*log10(2) = 6.0206 dB.
* Writes noise.dat (wrdata), noise.raw (the same plot as an ASCII rawfile),
* sp1.dat (port 1 driven) and sp2.dat (port 2 driven).
vs1 s1 0 dc 0 ac 1
rs1 s1 in 50 noisy=0
vs2 s2 0 dc 0 ac 0
rs2 s2 out 50 noisy=0
x1 in out pad
.subckt pad a b
rp1 a 0 150
rser a b 37.5
rp2 b 0 150
.ends
.temp 16.85
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) vs1 lin 11 5e9 6e9 1
setplot noise1
wrdata noise.dat all
set filetype = ascii
write noise.raw
ac lin 300 1e8 3e10
let src = v(s1)
let p1 = v(in)
let p2 = v(out)
wrdata sp1.dat src p1 p2
alter vs1 acmag = 0
alter vs2 acmag = 1
ac lin 300 1e8 3e10
let src = v(s2)
let p1 = v(in)
let p2 = v(out)
wrdata sp2.dat src p1 p2
.endc
.end
