* Non-reciprocal two-port with Y = [[1/100, -0.002], [-0.2, 1/40]] S
* Port 2 is driven with a 2 V EMF at 37 degrees to exercise the normalisation
* by src.
vs1 s1 0 dc 0 ac 1
rs1 s1 in 50
vs2 s2 0 dc 0 ac 0 37
rs2 s2 out 50
ra in 0 100
rb out 0 40
g21 0 out in 0 0.2
g12 0 in out 0 0.002
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 300 1e8 3e10
let src = v(s1)
let p1 = v(in)
let p2 = v(out)
wrdata sp1.dat src p1 p2
alter vs1 acmag = 0
alter vs2 acmag = 2
ac lin 300 1e8 3e10
let src = v(s2)
let p1 = v(in)
let p2 = v(out)
wrdata sp2.dat src p1 p2
.endc
.end
