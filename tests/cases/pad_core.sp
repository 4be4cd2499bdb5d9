* Matched 6.02 dB pi pad as the core of a device under test
* The pad is lna_core from cells.spice, placed as xdut.xcore as in the noise
* bench. Its resistors are subcircuits with a body terminal, like the PDK ones.
vs1 s1 0 dc 0 ac 1
rs1 s1 in 50 noisy=0
vs2 s2 0 dc 0 ac 0
rs2 s2 out 50 noisy=0
xdut in out dut
.subckt dut a b
xcore a b 0 lna_core
.ends
.subckt rshunt p m body r=1
r1 p m {r}
.ends
.subckt rseries p m body r=1
r1 p m {r}
.ends
.include cells.spice
.temp 16.85
.control
set num_threads=1
noise v(out) vs1 lin 11 5e9 6e9 1
setplot noise1
set filetype = ascii
write noise.raw
.endc
.end
