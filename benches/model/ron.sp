model block: stack on-resistance and its slope in vdd
* Switch on: the driver's input low puts the switch gate high. 100 mA into the drain, about
* two thirds of the switch current's peak at tt.
vin in 0 0
vdds vdd 0 {vdd}
vlow low 0 0
idrain 0 drain 100m
xcore in drain low low low low 0 vdd 0 gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3 pa_core
.control
* vectors made before an analysis outlive the next one
let ron = 0
let vdd_step = 0
let ron_vdd = 0
op
let ron = v(drain)/0.1
let vdd_step = v(vdd) + 0.1
alter vdds dc = $&vdd_step
op
let ron_vdd = ln(v(drain)/0.1/ron)/0.1
print ron ron_vdd
.endc
.end
