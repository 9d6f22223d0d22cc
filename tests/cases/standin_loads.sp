* Loads behind the input stage for the start-up and loop benches: the input of each next stage
* as a capacitor, its output held by a resistor
.subckt pa_taper in out vdd vss
cin in vss 50f
rout out vss 1k
.ends pa_taper

.subckt pa_core in drain b0 b1 b2 b3 pset vdd vss gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3
cin in vss 50f
rdrain drain vss 1k
.ends pa_core

.subckt pa_mid mid vss
rmid mid vss 1k
.ends pa_mid
