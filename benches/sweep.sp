Code sweep: the whole amplifier at one forced code, load power, efficiency, harmonics and drain voltages
* classe_pa with a 0 V source vnet into the output network, and a copy of pa_mid's DC block, as
* sizing/sweep.py writes them from cells/classe_pa.sp and cells/pa_mid.sp before each sweep
.include ../build/sweep/classe_pa_probed.sp

* FORCED CODE
* Stands in for the calibration machine: the code from sources through
* about the output resistance of its kit buffers, load and done low.
.param code=0
.subckt cal_logic clk rst_n better b0 b1 b2 b3 load done vdd vss
vcode0 code0 vss {vdd*(floor(code) - 2*floor(code/2))}
rcode0 code0 b0 300
vcode1 code1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
rcode1 code1 b1 300
vcode2 code2 vss {vdd*(floor(code/4) - 2*floor(code/8))}
rcode2 code2 b2 300
vcode3 code3 vss {vdd*(floor(code/8) - 2*floor(code/16))}
rcode3 code3 b3 300
vload load vss 0
vdone done vss 0
.ends cal_logic

* SUPPLIES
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
lbond_drain drain_board drain_die 1n
cpad_drain drain_die 0 150f

* RF DRIVE
vrf rf_src 0 sin(0 0.632 2.44g)
rrf rf_src rf_in 50

* CLOCK AND RESET
* The clock stays high, so the comparator stays in reset.
vclk n_clk 0 {vdd}
vrst n_rst 0 0

* AMPLIFIER
xdut rf_in rf_out drain_die vdd_pin 0 n_clk n_rst n_done n_b0 n_b1 n_b2 n_b3 classe_pa
cw_done n_done 0 5f

* OUTPUT PAD AND LOAD
cpad_out rf_out 0 150f
lbond_out rf_out rf_load 1n
rload rf_load 0 50

* DC BLOCK
* Read in an AC run after the transient, at the corner's MIM.
vcb cb_top 0 dc 0 ac 1
xcb cb_top 0 cb_replica

* At ngspice's default reltol of 1e-3 load power scatters by 0.09 dB from
* one RF period to the next at ff_cold and a slot's halves by 0.02 dB; at
* 3e-4, by 0.011 and 0.002 dB, as in the search bench. The RFC current
* settles in about 10 ns and the input bias in well under 100 ns from a DC
* start, so the window of 24 RF periods opens at 60 ns.
.option reltol=3e-4
.tran 5p 70.1n 0 10p

.control
save v(rf_load) v(vpa_pin) i(vrfc) i(v.xdut.vnet) v(drain_die) v(xdut.gate) i(vcb)
run
let vout = v(rf_load)
let prfc = v(vpa_pin) * i(vrfc)
let charging = i(vrfc) - i(v.xdut.vnet)
let vdrain = v(drain_die)
let vgate = v(xdut.gate)
write point.raw vout prfc charging vdrain vgate

ac lin 1 2.44g 2.44g
let cb_pf = -imag(i(vcb)) / (2 * pi * 2.44e9) * 1e12
print cb_pf
.endc
.end
