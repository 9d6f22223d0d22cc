* Driver chain and loads for the idle bench. The input stage and taper pass the source through, and
* each switch gate follows it above 0.2 V (follow=0 stops gateb following it). Each gate also toggles
* between its start and end at its rate when its toggle is 1, from the crest of a cosine. rf_out
* carries a sine of amplitude early and then amplitude from out_start. The drain and vdd draw
* known currents.
.subckt pa_input in out vdd vss
rin in vss 1meg
eout out vss in vss 1
.ends pa_input

.subckt pa_taper in out vdd vss
eout out vss in vss 1
.ends pa_taper

.subckt pa_core in drain b0 b1 b2 b3 pset vdd vss gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3
+ toggle=0 rate=100meg start=140n end=1 toggle_b=0 rate_b=150meg start_b=140n end_b=1 follow=1
bgate gate vss v = v(vdd,vss)*max(0.5*(1 + tanh(50*(v(in,vss) - 0.2))),
+ {toggle}*(time > {start})*(time < {end})*0.5*(1 + tanh(50*cos(2*pi*{rate}*time))))
bgateb gateb vss v = v(vdd,vss)*max({follow}*0.5*(1 + tanh(50*(v(in,vss) - 0.2))),
+ {toggle_b}*(time > {start_b})*(time < {end_b})*0.5*(1 + tanh(50*cos(2*pi*{rate_b}*time))))
* 1.2 kohm from the drain to vss: 1 mA from vpa at 1.2 V
rdrain drain vss 1.2k
rin in vss 1meg
.ends pa_core

.subckt pa_mid mid vss
rmid mid vss 1k
.ends pa_mid

.subckt pa_outnet drain out vss amplitude=0.1 early=1 out_start=150n rate=200meg
bout out vss v = ({early} + ({amplitude} - {early})*(time > {out_start}))*sin(2*pi*{rate}*time)
.ends pa_outnet

* 1.8 kohm across the core rail: 1 mA at 1.8 V
.subckt pa_decap vdd vss
rdecap vdd vss 1.8k
.ends pa_decap

.subckt pa_det in out vdd vss
rout out vss 1meg
.ends pa_det
