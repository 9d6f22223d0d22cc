model block: the common node's level, capacitance and coil at 2.44 GHz
.include ../../cells/pa_mid.sp
* Two copies of the core with the switch off (the driver's input at vdd) and the drain at 2 vpa,
* about its level while the switch is off. In the first the common node floats and settles where
* the cascode stops conducting, the level that the switch discharges at turn-on. In the second a
* source holds it at seven levels from 0 to that level; the mean of its capacitance over them is
* the charge that the node takes over its rise. pa_mid alone gives the coil's admittance.
vdds vdd 0 {vdd}
vin in 0 {vdd}
vlow low 0 0
vdrain drain 0 {2*vpa}

* FLOATING COMMON NODE
xfloat in drain low low low low 0 vdd 0 gatef gatebf midf cgf n0f n1f n2f n3f g0f g1f g2f g3f pa_core

* HELD COMMON NODE
vmid midh 0 dc 0 ac 1
xheld in drain low low low low 0 vdd 0 gateh gatebh midh cgh n0h n1h n2h n3h g0h g1h g2h g3h pa_core

* COIL
vcoil midc 0 dc 0 ac 1
xmid midc 0 pa_mid

.control
* vectors made before an analysis outlive the next one
let mid_off_v = 0
let level = 0
let weight = 0
let charge = 0
let step = 0
let c_mid_ff = 0
let mid_g_ms = 0
let mid_b_ms = 0
op
let mid_off_v = v(midf)
* CAPACITANCE OVER THE RISE
* trapezoidal weights over six equal steps
while step < 7
  let level = mid_off_v*step/6
  alter vmid dc = $&level
  ac lin 1 2.44g 2.44g
  let weight = 1
  if step = 0
    let weight = 0.5
  end
  if step = 6
    let weight = 0.5
  end
  let charge = charge + weight*imag(-i(vmid))/(2*pi*2.44e9)/6
  let mid_g_ms = 1e3*real(-i(vcoil))
  let mid_b_ms = 1e3*imag(-i(vcoil))
  let step = step + 1
end
let c_mid_ff = 1e15*charge
echo "mid_off_v = $&mid_off_v"
echo "c_mid_ff = $&c_mid_ff"
echo "mid_g_ms = $&mid_g_ms"
echo "mid_b_ms = $&mid_b_ms"
.endc
.end
