Whole-circuit search: supply ramp, reset, 15-code search and final window
.include ../cells/classe_pa.sp
.include ../cells/cal_logic.sp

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
rrfc rfc_mid drain_pad 0.5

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

* AMPLIFIER AND LOAD
xdut rf_in rf_out drain_pad vdd_pin 0 n_clk n_rst n_done n_b0 n_b1 n_b2 n_b3 classe_pa
rload rf_out 0 50
cw_done n_done 0 5f

.tran 5p 540n 0 10p

.control
save v(rf_out) v(n_clk) v(n_rst) v(n_done) v(n_b0) v(n_b1) v(n_b2) v(n_b3) v(vdd_pin)
+ v(vpa_pin) i(vrfc) v(vdd_src) i(vdds) v(vpa_src) i(vpas)
+ v(drain_pad) v(xdut.mid) v(xdut.cg) v(xdut.gate)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3)
+ v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)
run

* MEASURED VECTORS
let vout = v(rf_out)
let clk = v(n_clk)
let rst_n = v(n_rst)
let done = v(n_done)
let b0 = v(n_b0)
let b1 = v(n_b1)
let b2 = v(n_b2)
let b3 = v(n_b3)
let vddv = v(vdd_pin)
let prfc = v(vpa_pin) * i(vrfc)
let ptotal = -v(vdd_src) * i(vdds) - v(vpa_src) * i(vpas)

* DEVICE STRESS
let vds_hv_cascode = v(drain_pad) - v(xdut.mid)
let vdg_hv_cascode = v(drain_pad) - v(xdut.cg)
let vds_hv_bank0 = v(xdut.n0)
let vds_hv_bank1 = v(xdut.n1)
let vds_hv_bank2 = v(xdut.n2)
let vds_hv_bank3 = v(xdut.n3)
let vdg_hv_bank0 = v(xdut.n0) - v(xdut.g0)
let vdg_hv_bank1 = v(xdut.n1) - v(xdut.g1)
let vdg_hv_bank2 = v(xdut.n2) - v(xdut.g2)
let vdg_hv_bank3 = v(xdut.n3) - v(xdut.g3)
let vds_sw_switch = v(xdut.mid)
let vdg_sw_switch = v(xdut.mid) - v(xdut.gate)

write search.raw vout clk rst_n done b0 b1 b2 b3 vddv prfc ptotal
+ vds_hv_cascode vdg_hv_cascode vds_hv_bank0 vds_hv_bank1 vds_hv_bank2 vds_hv_bank3
+ vdg_hv_bank0 vdg_hv_bank1 vdg_hv_bank2 vdg_hv_bank3 vds_sw_switch vdg_sw_switch
.endc
.end
