pa_core at code 0 in the product's surroundings: input stage, taper, core, common-node coil, output network, decoupling and detector, load power
.include ../cells/pa_input.sp
.include ../cells/pa_taper.sp
.include ../cells/pa_mid.sp
.include ../cells/pa_outnet.sp
.include ../cells/pa_decap.sp
.include ../cells/pa_det.sp

* SUPPLIES
* Both rails enter through 1 nH and 0.2 ohm.
vdds vdd_src 0 {vdd}
ldd vdd_src vdd_l 1n
rdd vdd_l vdd_pin 0.2
vpas vpa_src 0 {vpa}
lpa vpa_src vpa_l 1n
rpa vpa_l vpa_pin 0.2

* RFC AND DRAIN PAD
* Off-chip 100 nH with 0.5 ohm, then a 1 nH bond wire to the die and
* 150 fF of pad on the die side; vrfc reads the drain current.
vrfc vpa_pin rfc_top 0
lrfc rfc_top rfc_mid 100n
rrfc rfc_mid drain_board 0.5
lbond_drain drain_board drain 1n
cpad_drain drain 0 150f

* RF DRIVE
* 0 dBm available from 50 ohm
vrf rf_src 0 sin(0 0.632 2.44g)
rrf rf_src rf_in 50

* DRIVER CHAIN, CORE AND OUTPUT NETWORK
* pset low: the first output-power setting
xin rf_in in_out vdd_pin 0 pa_input
xtaper in_out taper_out vdd_pin 0 pa_taper
xcore taper_out drain b0 b1 b2 b3 0 vdd_pin 0 gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3 pa_core
xmid mid 0 pa_mid
xout drain rf_out 0 pa_outnet
xdecap vdd_pin 0 pa_decap

* DETECTOR AND WIRE LOADS
* The detector's tap loads rf_out as in classe_pa.
xdet rf_out vdet vdd_pin 0 pa_det
cw_rf_out rf_out 0 30f
cw_vdet vdet 0 10f

* OUTPUT PAD AND LOAD
cpad_out rf_out 0 150f
lbond_out rf_out load 1n
rload load 0 50

* CODE 0
* Each bit is held low by a source through 1 kohm.
vcode code_src 0 0
rcode0 code_src b0 1k
rcode1 code_src b1 1k
rcode2 code_src b2 1k
rcode3 code_src b3 1k

.control
* 40 ns of settling from the operating point, then 48 whole RF periods
let period = 1/2.44e9
let settle = 40e-9
let span = 48*period
let stop = settle + span
let step = period/80
save v(load) v(vpa_pin) i(vrfc)
tran $&step $&stop 0 $&step
let pload = v(load)*v(load)/50
let pdrain = v(vpa_pin)*i(vrfc)
meas tran pload_avg avg pload from=$&settle to=$&stop
meas tran pdrain_avg avg pdrain from=$&settle to=$&stop
let pout_dbm = 10*log10(pload_avg/1e-3)
let drain_eff_pct = 100*pload_avg/pdrain_avg
print pout_dbm
print drain_eff_pct
.endc
.end
