model block: core-rail current and the switch gates' drive at RF
* Input stage, taper and core from a 0 dBm, 50 ohm source, with the core rail's decoupling. The
* drain is held near vpa through 20 ohm, so the switch carries a current of the order of its
* peak while the driver sees its real gates and its own rail sags under their charge. gate
* drives a fifth of the switch, gateb four fifths.
vdds vdd_src 0 {vdd}
ldd vdd_src vdd_l 1n
rdd vdd_l vdd 0.2
vpas vpa 0 {vpa}
rdrain vpa drain 20
vlow low 0 0
vrf rf_src 0 sin(0 0.632 2.44g)
rrf rf_src rf_in 50
xin rf_in in_out vdd 0 pa_input
xtaper in_out taper_out vdd 0 pa_taper
xcore taper_out drain low low low low 0 vdd 0 gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3 pa_core
xdecap vdd 0 pa_decap
.control
* 30 ns from the operating point, then 24 RF periods
let from = 30n
let to = from + 24/2.44e9
tran 2p $&to 0 2p
meas tran idd avg i(vdds) from=$&from to=$&to
let idd_ma = -1000*idd
* ON-FRACTION AND HIGH LEVEL
* A gate counts as on above vdd/2. Its high level is its mean while on, so a slow edge lowers it
* as it lowers the switch's mean conductance; a gate that never gets there reads 0 V. With the
* feed resistor 0.6 um wide this measure followed the transistors' fall of load power within
* 0.5 dB at all three corners, where a fixed 0.5 V threshold missed it by 2 to 4 dB.
let above = v(gate) gt 0.5*v(vdd)
let high = v(gate)*above
meas tran gate_on_fraction avg above from=$&from to=$&to
meas tran gate_high_sum avg high from=$&from to=$&to
let gate_high_v = gate_high_sum/(gate_on_fraction + 1e-12)
let aboveb = v(gateb) gt 0.5*v(vdd)
let highb = v(gateb)*aboveb
meas tran gateb_on_fraction avg aboveb from=$&from to=$&to
meas tran gateb_high_sum avg highb from=$&from to=$&to
let gateb_high_v = gateb_high_sum/(gateb_on_fraction + 1e-12)
print idd_ma gate_on_fraction gate_high_v gateb_on_fraction gateb_high_v
.endc
.end
