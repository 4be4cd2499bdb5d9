* Step pacer for plain trap: a sine across 1 pF, on from start to stop
* It shares no node with the LNA. Its own truncation error holds the steps near
* a 115th of its period while the window is open (about 1.1 ps at 125 GHz), and it
* sets no breakpoints, which would drop the integration to first order at each one.
* The window opens and closes over about 0.5 ns.
.subckt step_pacer pace start=0 stop=1 freq=125g
bpace pace 0 v = sin(2*pi*{freq}*time) * 0.5*(tanh((time-{start})/0.2n) - tanh((time-{stop})/0.2n))
cpace pace 0 1p
.ends step_pacer
