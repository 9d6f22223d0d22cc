model block: drain capacitance of code 0 and each bit's step, by charge over a ramp
* Five copies of the core with the switch off (the driver's input at vdd puts the switch gate
* low), at code 0 and with each bit on alone. The drain ramps from 0 to 2 vpa in 200 ps, about
* its rise in an off-interval, and the charge over the swing is the large-signal capacitance. The
* energy taken over the swing gives the capacitance that holds that energy at the ramp's top,
* which is smaller where the capacitance falls with voltage, as the stack's does.
vdds vdd 0 {vdd}
vin in 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 2n 0 2.2n {2*vpa} 3n {2*vpa})

* CODE 0
vd0 ramp drain0 0
xcore0 in drain0 low low low low 0 vdd 0 gate0 gateb0 mid0 cg0 n0_0 n1_0 n2_0 n3_0 g0_0 g1_0 g2_0 g3_0 pa_core

* CODE 1
vd1 ramp drain1 0
xcore1 in drain1 vdd low low low 0 vdd 0 gate1 gateb1 mid1 cg1 n0_1 n1_1 n2_1 n3_1 g0_1 g1_1 g2_1 g3_1 pa_core

* CODE 2
vd2 ramp drain2 0
xcore2 in drain2 low vdd low low 0 vdd 0 gate2 gateb2 mid2 cg2 n0_2 n1_2 n2_2 n3_2 g0_2 g1_2 g2_2 g3_2 pa_core

* CODE 4
vd4 ramp drain4 0
xcore4 in drain4 low low vdd low 0 vdd 0 gate4 gateb4 mid4 cg4 n0_4 n1_4 n2_4 n3_4 g0_4 g1_4 g2_4 g3_4 pa_core

* CODE 8
vd8 ramp drain8 0
xcore8 in drain8 low low low vdd 0 vdd 0 gate8 gateb8 mid8 cg8 n0_8 n1_8 n2_8 n3_8 g0_8 g1_8 g2_8 g3_8 pa_core

.control
tran 2p 2.5n
meas tran swing find v(ramp) at=2.5n
let charge0 = integ(i(vd0))
meas tran before0 find charge0 at=1.99n
meas tran after0 find charge0 at=2.5n
let charge1 = integ(i(vd1))
meas tran before1 find charge1 at=1.99n
meas tran after1 find charge1 at=2.5n
let charge2 = integ(i(vd2))
meas tran before2 find charge2 at=1.99n
meas tran after2 find charge2 at=2.5n
let charge4 = integ(i(vd4))
meas tran before4 find charge4 at=1.99n
meas tran after4 find charge4 at=2.5n
let charge8 = integ(i(vd8))
meas tran before8 find charge8 at=1.99n
meas tran after8 find charge8 at=2.5n
let energy0 = integ(v(ramp)*i(vd0))
meas tran e_before0 find energy0 at=1.99n
meas tran e_after0 find energy0 at=2.5n
let energy1 = integ(v(ramp)*i(vd1))
meas tran e_before1 find energy1 at=1.99n
meas tran e_after1 find energy1 at=2.5n
let energy2 = integ(v(ramp)*i(vd2))
meas tran e_before2 find energy2 at=1.99n
meas tran e_after2 find energy2 at=2.5n
let energy4 = integ(v(ramp)*i(vd4))
meas tran e_before4 find energy4 at=1.99n
meas tran e_after4 find energy4 at=2.5n
let energy8 = integ(v(ramp)*i(vd8))
meas tran e_before8 find energy8 at=1.99n
meas tran e_after8 find energy8 at=2.5n
let cap_code0_ff = 1e15*(after0 - before0)/swing
let cap_step1_ff = 1e15*(after1 - before1)/swing - cap_code0_ff
let cap_step2_ff = 1e15*(after2 - before2)/swing - cap_code0_ff
let cap_step4_ff = 1e15*(after4 - before4)/swing - cap_code0_ff
let cap_step8_ff = 1e15*(after8 - before8)/swing - cap_code0_ff
let cape_code0_ff = 2e15*(e_after0 - e_before0)/swing^2
let cape_step1_ff = 2e15*(e_after1 - e_before1)/swing^2 - cape_code0_ff
let cape_step2_ff = 2e15*(e_after2 - e_before2)/swing^2 - cape_code0_ff
let cape_step4_ff = 2e15*(e_after4 - e_before4)/swing^2 - cape_code0_ff
let cape_step8_ff = 2e15*(e_after8 - e_before8)/swing^2 - cape_code0_ff
print cap_code0_ff cap_step1_ff cap_step2_ff cap_step4_ff cap_step8_ff
print cape_code0_ff cape_step1_ff cape_step2_ff cape_step4_ff cape_step8_ff
.endc
.end
