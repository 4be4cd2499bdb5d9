* Behavioural stand-in for the wake bench
* The transducer gain is 10 dB during the 60 ns precharge pulse after EN
* rises at 100 ns, 15 dB after it and -40 dB while EN is low.
vs s 0 dc 0 sin(0 6.3246m 5.5g)
ven en 0 dc 0 pulse(0 1.2 100n 20p 20p 2u 4u)
vpre pre 0 dc 0 pulse(0 1.2 100n 20p 20p 60n 4u)
bout o 0 v = v(s) * 0.5 * (v(en) > 0.6 ? (v(pre) > 0.6 ? 3.16227766 : 5.62341325) : 0.01)
rl o 0 50
vg g 0 0.6
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p 700n 0 4p
let src = v(s)
let out = v(o)
wrdata wake_tran.dat src out en g pre
.endc
.end
