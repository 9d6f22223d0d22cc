Driver chain at rest without drive: supply ramp and drive stop, with vpa up and at 0 V

* SUPPLIES
* Both rails ramp in 10 ns and enter through 1 nH and 0.2 ohm.
vdds vdd_src 0 pwl(0 0 10n {vdd})
ldd vdd_src vdd_l 1n
rdd vdd_l vdd_pin 0.2
vpas vpa_src 0 pwl(0 0 10n {vpa})
lpa vpa_src vpa_l 1n
rpa vpa_l vpa_pin 0.2

* RFC AND DRAIN PAD
* Off-chip 100 nH with 0.5 ohm, then a 1 nH bond wire to the die and
* 150 fF of pad on the die side
lrfc vpa_pin rfc_mid 100n
rrfc rfc_mid drain_board 0.5
lbond_drain drain_board drain 1n
cpad_drain drain 0 150f

* RF DRIVE
* 0 dBm available from 50 ohm, scaled by venv: off, or on from t = 0 and
* stopped within 1 ns
venv envelope 0 pwl(0 0 1 0)
brf rf_src 0 v = 0.632*sin(2*pi*2.44e9*time)*v(envelope)
rrf rf_src rf_in 50

* DRIVER CHAIN, CORE AND OUTPUT NETWORK
* pset low, code 0
xin rf_in in_out vdd_pin 0 pa_input
xtaper in_out taper_out vdd_pin 0 pa_taper
xcore taper_out drain b0 b1 b2 b3 0 vdd_pin 0 gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3 pa_core
xmid mid 0 pa_mid
xout drain rf_out 0 pa_outnet
xdecap vdd_pin 0 pa_decap

* DETECTOR AND WIRE LOADS
xdet rf_out vdet vdd_pin 0 pa_det
cw_rf_out rf_out 0 30f
cw_vdet vdet 0 10f

* OUTPUT PAD AND LOAD
cpad_out rf_out 0 150f
lbond_out rf_out load 1n
rload load 0 50

* CODE 0
vcode code_src 0 0
rcode0 code_src b0 1k
rcode1 code_src b1 1k
rcode2 code_src b2 1k
rcode3 code_src b3 1k

.control
* The drive stops at 100 ns; each case is judged over its last 40 ns.
let stop = 200e-9
let start = stop - 40e-9
let drive_end = 100e-9
let drive_off = drive_end + 1e-9
let drive_start = drive_end - 40e-9
let step = 10e-12
* A driven case whose switch gate did not follow the drive proves nothing
* about the stop: each segment must cross vdd/2 on 90% of the edges of the
* 40 ns before it.
let drive_edges = 0.9*2*2.44e9*40e-9
save v(gate) v(gateb) v(load) i(vpas) i(vdds) v(vdd_src)

* CASES
* driven 0: the supplies ramp with no drive; driven 1: the drive runs from
* t = 0 and stops at drive_end. vpa ramps up as the deck has it in the
* first two cases and stays at 0 V in the last two.
foreach powered 1 0
foreach driven 0 1
  let drive = $driven
  let rail_on = $powered
  if drive eq 1
    alter @venv[pwl] = [ 0 1 $&drive_end 1 $&drive_off 0 ]
  else
    alter @venv[pwl] = [ 0 0 1 0 ]
  end
  if rail_on eq 0
    alter @vpas[pwl] = [ 0 0 1 0 ]
  end
  tran $&step $&stop 0 $&step

  * switch gate crossings of vdd/2, both segments
  let points = length(time)
  let half = v(vdd_src)[points-1]/2
  let late = time[1,points-1] ge start
  let driving = (time[1,points-1] ge drive_start) and (time[1,points-1] lt drive_end)
  let high_a = v(gate) gt half
  let high_b = v(gateb) gt half
  let edges_a = abs(high_a[1,points-1] - high_a[0,points-2])
  let edges_b = abs(high_b[1,points-1] - high_b[0,points-2])
  let gate_crossings = mean(late*(edges_a + edges_b))*(points-1)
  let driven_a = mean(driving*edges_a)*(points-1)
  let driven_b = mean(driving*edges_b)*(points-1)
  if (drive eq 1) and ((driven_a lt drive_edges) or (driven_b lt drive_edges))
    echo "idle: the switch gates crossed vdd/2 only $&driven_a and $&driven_b times in the drive's last 40 ns"
    quit 1
  end
  if drive eq 1
    let drive_crossings = driven_a + driven_b
    print drive_crossings
  end

  * load power and rail currents over the window
  let pload = v(load)*v(load)/50
  meas tran pload_avg avg pload from=$&start to=$&stop
  meas tran ivpa_avg avg i(vpas) from=$&start to=$&stop
  meas tran ivdd_avg avg i(vdds) from=$&start to=$&stop
  meas tran gate_peak_v max v(gate) from=$&start to=$&stop
  meas tran gateb_peak_v max v(gateb) from=$&start to=$&stop
  let pout_dbm = 10*log10(pload_avg/1e-3)
  let vpa_ma = -ivpa_avg*1e3
  let vdd_ma = -ivdd_avg*1e3
  echo "case: driven $driven, vpa up $powered"
  print gate_crossings
  print gate_peak_v gateb_peak_v
  print pout_dbm
  print vpa_ma vdd_ma
  destroy all
end
end
.endc
.end
