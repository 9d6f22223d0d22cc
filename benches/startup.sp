Input stage start-up: core supply ramp with the 0 dBm source running

* CORE SUPPLY
vsupply supply 0 pwl(0 0 10n {vdd})
rlead supply lead 0.2
llead lead vdd 1n

* RF SOURCE
* 0 dBm available from 50 ohm, running from t = 0
vrf source 0 sin(0 0.632 2.44g)
rsource source rf_in 50

* INPUT STAGE AND ITS LOADS
xin rf_in in_out vdd 0 pa_input
xtaper in_out taper_out vdd 0 pa_taper
xcore taper_out drain 0 0 0 0 0 vdd 0 gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3 pa_core
xmid mid 0 pa_mid

* DRAIN RAIL
* 50 ohm from vpa stands in for the output network, which reaches the
* switch gate only through the cascode
vdrain rail 0 {vpa}
rdrain rail drain 50

.control
let period = 1/2.44e9
let step = period/40
let span = 300n
tran $&step $&span 0 $&step

* supply reference
let vfinal = v(supply)[length(v(supply))-1]
let threshold = 0.9*vfinal
meas tran t90 when v(vdd)=$&threshold rise=1
set t90 = $&t90
set vfinal = $&vfinal

* A missing gate node only prints an error and leaves the sentinel, so it is checked here.
let gate_points = 0
let gate_points = length(v(xin.gate))
if gate_points eq 0
  echo "settle: no gate node v(xin.gate) in the input stage"
  quit 1
end

* running mean of the gate over 8 whole RF periods
linearize v(xin.gate)
let points = length(time)
let window = 320
let charge = integ(v(xin.gate))
let mean = (charge[window,points-1] - charge[0,points-1-window])/(window*step)
let stamp = time[window,points-1]

* last exit from 2% of the final mean
let level = mean[length(mean)-1]
let outside = abs(mean - level) gt 0.02*abs(level)
let last = vecmax(outside*vector(length(mean)))
let settle_ns = (stamp[last+1] - $t90)*1e9

* A gate that never leaves the band, or ends outside the middle half of
* the supply, has not self-biased, so the whole run is reported as unsettled.
let centred = (level gt 0.25*$vfinal) and (level lt 0.75*$vfinal)
if (vecmax(outside) eq 0) or (centred eq 0)
  echo "settle: gate mean $&level V is not a self-biased level"
  let settle_ns = (span - $t90)*1e9
end

* The band is drawn about the run's last mean, so a slow drift can end inside it while still far
* from its own final level. A mean that moves by more than a tenth of the band over the last
* 50 ns has not settled either.
let earlier = mean[length(mean)-1-floor(50n/step)]
let drift = abs(level - earlier)
if drift gt 0.1*0.02*abs(level)
  echo "settle: gate mean still drifts by $&drift V over the last 50 ns"
  let settle_ns = (span - $t90)*1e9
end
let gate_mean_v = level
let gate_drift_mv = drift*1e3
print gate_mean_v gate_drift_mv
print settle_ns
.endc
.end
