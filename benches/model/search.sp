model search: calibration on the Verilog-A model's detector reading, with the hold, comparator and logic
.include ../../cells/cal_logic.sp
* the model's parameters at this corner, written by benches/model.py into the run's folder
.include model_card.spice

* SUPPLIES
* The core rail ramps in 10 ns; both rails enter through 1 nH and 0.2 ohm.
vdds vdd_src 0 pwl(0 0 10n {vdd})
ldd vdd_src vdd_l 1n
rdd vdd_l vdd 0.2
vpas vpa_src 0 {vpa}
lpa vpa_src vpa_l 1n
rpa vpa_l vpa 0.2

* CLOCK AND RESET
* 40 MHz through 50 ohm with 100 ps edges, rising at 12.5 ns + k 25 ns; rst_n rises 100 ns after
* the supply, as in the search bench.
vclk clk_src 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
rclk clk_src clk_in 50
vrst rst_src 0 pwl(0 0 110n 0 110.1n {vdd})
rrst rst_src rst_n 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* LOGIC
xlogic clk rst_n better b0 b1 b2 b3 load done vdd 0 cal_logic

* STAGE AND DETECTOR
* In place of the driver chain, pa_core, pa_outnet and pa_det
nstage b0 b1 b2 b3 vdet vpa vdd 0 pload classe_pa_stage

* DETECTION PATH
xsh vdet vhold track load vdd 0 pa_sh
xcmp vdet vhold clk track better vdd 0 pa_cmp

* WIRE LOADS
* as in classe_pa
cw_vdet vdet 0 10f
cw_vhold vhold 0 5f
cw_clk clk 0 20f
cw_code0 b0 0 15f
cw_code1 b1 0 15f
cw_code2 b2 0 15f
cw_code3 b3 0 15f

.control
save v(clk) v(rst_n) v(done) v(b0) v(b1) v(b2) v(b3) v(vdd) v(pload) v(vdet) v(vhold) v(better) i(vpas) v(vpa)
* search ends at 487.5 ns; the final window starts 15 ns after done
tran 20p 520n 0 20p
let clk = v(clk)
let rst_n = v(rst_n)
let done = v(done)
let b0 = v(b0)
let b1 = v(b1)
let b2 = v(b2)
let b3 = v(b3)
let vddv = v(vdd)
let pload = v(pload)
let vdet = v(vdet)
let vhold = v(vhold)
let better = v(better)
let ipa = -i(vpas)
write model_search.raw clk rst_n done b0 b1 b2 b3 vddv pload vdet vhold better ipa
.endc
.end
