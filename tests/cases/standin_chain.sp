* Power chain for the sample bench, from ideal sources, R and C. The drain carries a 2.44 GHz
* sine of amplitude high_amplitude while b0 is low and low_amplitude while it is high, and the
* output network passes it on from an ideal source, so the load takes the power of that sine
* through the bench's bond wire.
.subckt pa_input in out vdd vss
rin in vss 50
rout out vss 1k
.ends pa_input

.subckt pa_taper in out vdd vss
rout out vss 1k
.ends pa_taper

.subckt pa_core in drain b0 b1 b2 b3 pset vdd vss gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3
+ low_amplitude=2 high_amplitude={2*10**(0.5/20)}
bdrain drain vss v = ((v(b0) > v(vdd)/2) ? {low_amplitude} : {high_amplitude})*sin(2*pi*2.44e9*time)
.ends pa_core

.subckt pa_mid mid vss
rmid mid vss 1k
.ends pa_mid

.subckt pa_outnet drain out vss
eout out vss drain vss 1
.ends pa_outnet

.subckt pa_decap vdd vss
cdecap vdd vss 200p
.ends pa_decap
