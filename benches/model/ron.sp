model block: stack on-resistance, the switch's share and threshold, the cascode's slope in vdd
* The driver's input is low and both switch gates are held at vdd by sources, so the gate level
* is the bench's and not the driver's: the drive bench gives the level at RF. 100 mA into the
* drain, about two thirds of the switch current's peak at tt. The switch's resistance at a
* second gate level 0.3 V lower gives its threshold, for Ron = k/(Vg - Vt); a raised vdd with the
* gates held gives the cascode's slope, since the cascode's gate follows vdd.
vin in 0 0
vdds vdd 0 {vdd}
vlow low 0 0
vgate gate 0 {vdd}
vgateb gateb 0 {vdd}
idrain 0 drain 100m
xcore in drain low low low low 0 vdd 0 gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3 pa_core
.control
* vectors made before an analysis outlive the next one
let ron = 0
let ron_sw = 0
let ron_cas = 0
let low_gate = 0
let ron_sw_low = 0
let vt_sw = 0
let vdd_step = 0
let ron_cas_vdd = 0
op
let ron = v(drain)/0.1
let ron_sw = v(mid)/0.1
let ron_cas = ron - ron_sw
* SWITCH THRESHOLD
let low_gate = v(vdd) - 0.3
alter vgate dc = $&low_gate
alter vgateb dc = $&low_gate
op
let ron_sw_low = v(mid)/0.1
let vt_sw = (ron_sw_low*low_gate - ron_sw*(low_gate + 0.3))/(ron_sw_low - ron_sw)
* CASCODE SLOPE
let low_gate = low_gate + 0.3
alter vgate dc = $&low_gate
alter vgateb dc = $&low_gate
let vdd_step = low_gate + 0.1
alter vdds dc = $&vdd_step
op
let ron_cas_vdd = ln((v(drain) - v(mid))/0.1/ron_cas)/0.1
print ron ron_sw ron_cas vt_sw ron_cas_vdd
.endc
.end
