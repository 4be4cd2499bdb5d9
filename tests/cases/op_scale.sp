* Operating point written as the wake bench writes wake_op.dat
* ngspice takes the first vector of an op plot (node g) as its scale, so the
* header reads "g g pre" and the scale column must be ignored.
vg g 0 0.6
ven en 0 1.2
rp en p 1k
rq p 0 1meg
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let pre = v(p)
wrdata wake_op.dat g pre
.endc
.end
