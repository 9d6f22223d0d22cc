model fit point: the power chain at one forced code in the product's surroundings
.include ../../cells/pa_input.sp
.include ../../cells/pa_taper.sp
.include ../../cells/pa_mid.sp
.include ../../cells/pa_outnet.sp
.include ../../cells/pa_decap.sp
.include ../../cells/pa_det.sp
* The core bench's surroundings with the code from the parameter code, bit k at vdd when bit k
* of code is set. Load power, drain efficiency and the drain's voltage when the switch gate rises
* through 0.5 V, over 24 RF periods after 40 ns from the operating point.
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

* SUPPLIES
* Both rails enter through 1 nH and 0.2 ohm.
vdds vdd_src 0 {vdd}
ldd vdd_src vdd_l 1n
rdd vdd_l vdd_pin 0.2
vpas vpa_src 0 {vpa}
lpa vpa_src vpa_l 1n
rpa vpa_l vpa_pin 0.2

* RFC AND DRAIN PAD
vrfc vpa_pin rfc_top 0
lrfc rfc_top rfc_mid 100n
rrfc rfc_mid drain_board 0.5
lbond_drain drain_board drain 1n
cpad_drain drain 0 150f

* RF DRIVE
vrf rf_src 0 sin(0 0.632 2.44g)
rrf rf_src rf_in 50

* DRIVER CHAIN, CORE AND OUTPUT NETWORK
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

* CODE
* Each bit through 300 ohm, about the output resistance of the logic's kit buffers
vcode0 code0 0 {vdd*bit0}
rcode0 code0 b0 300
vcode1 code1 0 {vdd*bit1}
rcode1 code1 b1 300
vcode2 code2 0 {vdd*bit2}
rcode2 code2 b2 300
vcode3 code3 0 {vdd*bit3}
rcode3 code3 b3 300

* At ngspice's default reltol load power scatters by 0.09 dB from one RF period to the next at
* ff_cold; at 3e-4 by 0.011 dB, as in the search bench.
.option reltol=3e-4

.control
let period = 1/2.44e9
let settle = 40e-9
let stop = settle + 24*period
let step = period/80
save v(load) v(vpa_pin) i(vrfc) v(drain) v(gate)
tran $&step $&stop 0 $&step
let pload = v(load)*v(load)/50
let pdrain = v(vpa_pin)*i(vrfc)
meas tran pload_avg avg pload from=$&settle to=$&stop
meas tran pdrain_avg avg pdrain from=$&settle to=$&stop
let pout_dbm = 10*log10(pload_avg/1e-3)
let drain_eff_pct = 100*pload_avg/pdrain_avg
* TURN-ON DRAIN VOLTAGE
* the mean over the gate's rising crossings in the first 23 periods of the window
let crossing = 0
let found = 0
let total = 0
let count = 0
let from = 0
while count < 23
  let from = settle + count*period
  let crossing = -1
  meas tran crossing when v(gate)=0.5 rise=1 from=$&from
  if crossing lt 0
    echo "point: the switch gate does not rise through 0.5 V after $&from s"
    quit 1
  end
  meas tran found find v(drain) at=$&crossing
  let total = total + found
  let count = count + 1
end
let vdrain_turn_on_v = total/count
print pout_dbm drain_eff_pct vdrain_turn_on_v
.endc
.end
