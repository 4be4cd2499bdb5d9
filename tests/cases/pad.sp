* Matched 6.02 dB pi pad between 50 ohm ports
* The 150 ohm shunt and 37.5 ohm series resistors halve the voltage exactly.
* At 290 K (16.85 C) its noise figure equals its loss of 6.0206 dB.
* The port resistors are noiseless, so that only the pad adds noise.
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
