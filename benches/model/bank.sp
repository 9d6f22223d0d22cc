model block: the bank's loss at 2.44 GHz as the drain sees it, code 0 and each bit on alone
* Five copies of the core with the switch off (the driver's input at vdd puts the switch gate
* low) and the drain at vpa with a 1 V AC source on it. The bank's bias then sits as in the
* product. Each bit's step in admittance, against code 0, gives its series resistance and Q.
vdds vdd 0 {vdd}
vin in 0 {vdd}
vlow low 0 0

* CODE 0
vd0 drain0 0 dc {vpa} ac 1
xcore0 in drain0 low low low low 0 vdd 0 gate0 gateb0 mid0 cg0 n0_0 n1_0 n2_0 n3_0 g0_0 g1_0 g2_0 g3_0 pa_core

* CODE 1
vd1 drain1 0 dc {vpa} ac 1
xcore1 in drain1 vdd low low low 0 vdd 0 gate1 gateb1 mid1 cg1 n0_1 n1_1 n2_1 n3_1 g0_1 g1_1 g2_1 g3_1 pa_core

* CODE 2
vd2 drain2 0 dc {vpa} ac 1
xcore2 in drain2 low vdd low low 0 vdd 0 gate2 gateb2 mid2 cg2 n0_2 n1_2 n2_2 n3_2 g0_2 g1_2 g2_2 g3_2 pa_core

* CODE 4
vd4 drain4 0 dc {vpa} ac 1
xcore4 in drain4 low low vdd low 0 vdd 0 gate4 gateb4 mid4 cg4 n0_4 n1_4 n2_4 n3_4 g0_4 g1_4 g2_4 g3_4 pa_core

* CODE 8
vd8 drain8 0 dc {vpa} ac 1
xcore8 in drain8 low low low vdd 0 vdd 0 gate8 gateb8 mid8 cg8 n0_8 n1_8 n2_8 n3_8 g0_8 g1_8 g2_8 g3_8 pa_core

.control
ac lin 1 2.44g 2.44g
let y0 = -i(vd0)
let y1 = -i(vd1)
let y2 = -i(vd2)
let y4 = -i(vd4)
let y8 = -i(vd8)
* CONDUCTANCE AND SUSCEPTANCE STEPS
let bank_g_code0_us = 1e6*real(y0)
let bank_g_step1_us = 1e6*real(y1 - y0)
let bank_g_step2_us = 1e6*real(y2 - y0)
let bank_g_step4_us = 1e6*real(y4 - y0)
let bank_g_step8_us = 1e6*real(y8 - y0)
let b_step1 = imag(y1 - y0)
let b_step2 = imag(y2 - y0)
let b_step4 = imag(y4 - y0)
let b_step8 = imag(y8 - y0)
* EACH BIT'S Q AND SERIES RESISTANCE
* For a series R-C of high Q, G = B^2 R and Q = B/G.
let bank_q_step1 = b_step1/real(y1 - y0)
let bank_q_step2 = b_step2/real(y2 - y0)
let bank_q_step4 = b_step4/real(y4 - y0)
let bank_q_step8 = b_step8/real(y8 - y0)
let bank_r_step1 = real(y1 - y0)/b_step1^2
let bank_r_step2 = real(y2 - y0)/b_step2^2
let bank_r_step4 = real(y4 - y0)/b_step4^2
let bank_r_step8 = real(y8 - y0)/b_step8^2
print bank_g_code0_us bank_g_step1_us bank_g_step2_us bank_g_step4_us bank_g_step8_us
print bank_q_step1 bank_q_step2 bank_q_step4 bank_q_step8
print bank_r_step1 bank_r_step2 bank_r_step4 bank_r_step8
.endc
.end
