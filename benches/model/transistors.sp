model bench: the transistors' whole-circuit search, for the calibrated load power alone
.include ../../cells/classe_pa.sp
.include ../../cells/cal_logic.sp
* The search bench's circuit and stimulus (benches/search.sp) without its stress probes and its
* cascode replica, ended with the final window.

* SUPPLIES
* Both rails ramp in 10 ns and enter through 1 nH and 0.2 ohm.
vdds vdd_src 0 pwl(0 0 10n {vdd})
ldd vdd_src vdd_l 1n
rdd vdd_l vdd_pin 0.2
vpas vpa_src 0 pwl(0 0 10n {vpa})
lpa vpa_src vpa_l 1n
rpa vpa_l vpa_pin 0.2

* RFC
* Off-chip 100 nH with 0.5 ohm; vrfc reads its current.
vrfc vpa_pin rfc_top 0
lrfc rfc_top rfc_mid 100n
rrfc rfc_mid drain_board 0.5

* DRAIN PAD
* 1 nH bond wire to the die, 150 fF of pad on the die side
lbond_drain drain_board drain_die 1n
cpad_drain drain_die 0 150f

* RF DRIVE
* 0 dBm available from 50 ohm, on from t = 0
vrf rf_src 0 sin(0 0.632 2.44g)
rrf rf_src rf_in 50

* CLOCK AND RESET
* 40 MHz through 50 ohm with 100 ps edges, rising at 12.5 ns + k 25 ns.
* rst_n rises 100 ns after the supplies and the RF drive are steady, the
* minimum that the input bias, the RFC current and the detector need.
vclk clk_src 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
rclk clk_src n_clk 50
vrst rst_src 0 pwl(0 0 110n 0 110.1n {vdd})
rrst rst_src n_rst 50

* AMPLIFIER
xdut rf_in rf_out drain_die vdd_pin 0 n_clk n_rst n_done n_b0 n_b1 n_b2 n_b3 classe_pa
cw_done n_done 0 5f

* OUTPUT PAD AND LOAD
* 150 fF of pad on the die side, 1 nH bond wire to the 50 ohm load
cpad_out rf_out 0 150f
lbond_out rf_out rf_load 1n
rload rf_load 0 50

* At reltol 1e-3 the final window's load power at tt moved by 0.004 dB from the search bench's
* 3e-4, in 59% of the CPU time (schematic core).
.option reltol=1e-3

.control
save v(rf_load) v(n_clk) v(n_rst) v(n_done) v(n_b0) v(n_b1) v(n_b2) v(n_b3) v(vdd_pin)
* the search ends at 487.5 ns; the final window runs from 502.5 ns for 24 RF periods
tran 5p 514n 0 10p
let vout = v(rf_load)
let clk = v(n_clk)
let rst_n = v(n_rst)
let done = v(n_done)
let b0 = v(n_b0)
let b1 = v(n_b1)
let b2 = v(n_b2)
let b3 = v(n_b3)
let vddv = v(vdd_pin)
write transistors.raw vout clk rst_n done b0 b1 b2 b3 vddv
.endc
.end
