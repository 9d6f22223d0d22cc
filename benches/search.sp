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

* CASCODE THRESHOLD
* A replica of one cascode instance, swept in DC after the transient: its
* vth at the corner against its source and drain-source voltages. Device
* names inside the cells are renumbered in a sign-off run; this one is not.
* Its gate stays at 0 V through the transient, where a conducting replica
* across ideal sources stopped the time step, and is at vdd for the sweep.
vreplica_s replica_s 0 0
vreplica_ds replica_d replica_s 0
vreplica_g replica_g 0 0
xreplica replica_d replica_g replica_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=990 l=0.5 nf=66 ad=316.8 as=326.4 pd=1032.2 ps=1063.5

* At ngspice's default reltol of 1e-3 load power scatters by 0.09 dB from
* one RF period to the next at ff_cold and a slot's halves by 0.02 dB, more
* than the 0.01 dB that a settled slot is held to; at 3e-4, by 0.011 and
* 0.002 dB, for about 1.6 times the time.
.option reltol=3e-4
.tran 5p 540n 0 10p

.control
save v(rf_load) v(n_clk) v(n_rst) v(n_done) v(n_b0) v(n_b1) v(n_b2) v(n_b3) v(vdd_pin)
+ v(vpa_pin) i(vrfc) v(vdd_src) i(vdds) v(vpa_src) i(vpas)
+ v(drain_die) v(xdut.mid) v(xdut.cg) v(xdut.gate)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3)
+ v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)
+ v(xdut.vdet) v(xdut.vhold) v(xdut.track) v(xdut.better) v(xdut.load)
+ v(replica_s) v(replica_d) @m.xreplica.msky130_fd_pr__nfet_g5v0d10v5[vth]
run

* MEASURED VECTORS
let vout = v(rf_load)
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

* DETECTION PATH
let vdet = v(xdut.vdet)
let vhold = v(xdut.vhold)
let track = v(xdut.track)
let better = v(xdut.better)
let load = v(xdut.load)

* STACK
let vdrain = v(drain_die)
let vmid = v(xdut.mid)
let vcg = v(xdut.cg)
let vgate = v(xdut.gate)

* DEVICE STRESS
let vds_hv_cascode = v(drain_die) - v(xdut.mid)
let vdg_hv_cascode = v(drain_die) - v(xdut.cg)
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
+ vdet vhold track better load vdrain vmid vcg vgate
+ vds_hv_cascode vdg_hv_cascode vds_hv_bank0 vds_hv_bank1 vds_hv_bank2 vds_hv_bank3
+ vdg_hv_bank0 vdg_hv_bank1 vdg_hv_bank2 vdg_hv_bank3 vds_sw_switch vdg_sw_switch

* CASCODE THRESHOLD TABLE
let gate = v(vdd_src)[length(v(vdd_src)) - 1]
alter vreplica_g dc = $&gate
dc vreplica_s 0 1.5 0.01 vreplica_ds 0 2 0.1
let vsource = v(replica_s)
let vds = v(replica_d) - v(replica_s)
let vth = @m.xreplica.msky130_fd_pr__nfet_g5v0d10v5[vth]
write search_vth.raw vsource vds vth
.endc
.end
