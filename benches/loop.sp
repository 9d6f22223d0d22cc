Input stage loop gain: Tian injection at the body of the feedback resistor

* CORE SUPPLY
vsupply supply 0 {vdd}
rlead supply lead 0.2
llead lead vdd 1n

* RF SOURCE, AT REST
vrf source 0 0
rsource source rf_in 50

* INPUT STAGE AND ITS LOADS
xin rf_in in_out vdd 0 pa_input
xtaper in_out taper_out vdd 0 pa_taper
xcore taper_out drain 0 0 0 0 0 vdd 0 gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3 pa_core
xmid mid 0 pa_mid

* DRAIN RAIL
vdrain rail 0 {vpa}
rdrain rail drain 50

* INJECTION
* The loop closes inside the cell, so it is broken at the kit resistor's
* inner node rb, between its head (from the output) and its body (to the
* gate). The series voltage injection is applied as its Norton equivalent,
* equal and opposite currents at the two ends of the body, whose
* conductance follows from KCL at rb.
iinner 0 xin.xrf.rb dc 0 ac 0
igate 0 xin.gate dc 0 ac 0

.control
* zxy is the voltage at x (r for rb, g for the gate, o for the output) per
* unit current into y
alter iinner acmag=1
ac dec 200 1k 100g
let zrr = v(xin.xrf.rb)
let zgr = v(xin.gate)
let zor = v(in_out)

alter iinner acmag=0
alter igate acmag=1
ac dec 200 1k 100g
let zrg = v(xin.xrf.rb)
let zgg = v(xin.gate)
let zog = v(in_out)
let zrr = ac1.zrr
let zgr = ac1.zgr
let zor = ac1.zor

* body conductance from KCL at rb in both runs
let det = (zrr - zor)*(zrg - zgg) - (zrg - zog)*(zrr - zgr)
let body = -(zrg - zog)/det

* Tian's voltage and current return ratios, then the loop gain
let k = body*(zrg - zrr)
let tv = -k/(k + 1)
let ti = 1/(body*(zrr - zgr)) - 1
let loop = (tv*ti - 1)/(tv + ti + 2)

* a real, flat body conductance shows that rb has no other branch
let spread = vecmax(abs(imag(body)))/mean(real(body))
let flat = (vecmax(real(body)) - vecmin(real(body)))/mean(real(body))

* margin at every 0 dB crossing, linear in log frequency
let gain = db(loop)
let phase = cph(loop)*180/pi
let points = length(gain)
let above = gain gt 0
let crossing = above[0,points-2] - above[1,points-1]
let mask = crossing ne 0
let drop = mask*(gain[0,points-2] - gain[1,points-1]) + (1 - mask)
let fraction = mask*gain[0,points-2]/drop
let margins = 180 + phase[0,points-2] + fraction*(phase[1,points-1] - phase[0,points-2])
let log_frequency = log10(real(frequency)[0,points-2]) + fraction*(log10(real(frequency)[1,points-1]) - log10(real(frequency)[0,points-2]))
let first = vecmin(vector(points-1) + (crossing ne 1)*points)

if (spread gt 1e-6) or (flat gt 1e-6)
  echo "loop: rb is not a plain node between two resistors; no loop gain"
  quit 1
else
  if (real(loop[0]) le 0) or (vecmax(abs(crossing)) eq 0)
    echo "loop: no negative feedback with gain above 0 dB at low frequency"
    quit 1
  else
    let loop_gain_db = gain[0]
    let phase_margin_deg = vecmin(margins + (1 - mask)*1e6)
    let unity_ghz = 10^log_frequency[first]/1e9
    print loop_gain_db
    print unity_ghz
    print phase_margin_deg
  end
end
.endc
.end
