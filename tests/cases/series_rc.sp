* Series 30 ohm and 1 pF between port 1 and port 2
vs1 s1 0 dc 0 ac 1
rs1 s1 in 50
vs2 s2 0 dc 0 ac 0
rs2 s2 out 50
r1 in mid 30
c1 mid out 1p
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
alter vs2 acmag = 1
ac lin 300 1e8 3e10
let src = v(s2)
let p1 = v(in)
let p2 = v(out)
wrdata sp2.dat src p1 p2
.endc
.end
