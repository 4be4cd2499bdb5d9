* Step pacer for plain trap: a sine across 1 pF, on from start to stop
* It shares no node with the LNA. Its own truncation error holds the steps near
* 2.1 ps at 62.5 GHz while the window is open, and it sets no breakpoints, which
* would drop the integration to first order at each one. At 31.25 GHz (4.2 ps) the
* wake-up deck stopped on a time step too small at ff_cold just after EN rose.
.subckt step_pacer pace start=0 stop=1 freq=62.5g
bpace pace 0 v = sin(2*pi*{freq}*time) * 0.5*(tanh((time-{start})/0.2n) - tanh((time-{stop})/0.2n))
cpace pace 0 1p
.ends step_pacer
