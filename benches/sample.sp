* sample: detector at the corner's own load power, sample-and-hold and comparator, after a code step

* SUPPLIES
* Both rails ramp in 10 ns and enter through 1 nH and 0.2 ohm.
vdds vdd_src 0 pwl(0 0 10n {vdd})
ldd vdd_src vdd_l 1n
rdd vdd_l vdd 0.2
vpas vpa_src 0 pwl(0 0 10n {vpa})
lpa vpa_src vpa_l 1n
rpa vpa_l vpa_pin 0.2
vhalf half 0 {vdd/2}

* CORE RAIL DECOUPLING
* the IP's own, as classe_pa holds it
xdecap vdd 0 pa_decap

* RFC
lrfc vpa_pin rfc_mid 100n
rrfc rfc_mid drain 0.5

* RF DRIVE
* 0 dBm available from 50 ohm, on from t = 0
vrf rf_src 0 sin(0 0.632 2.44g)
rrf rf_src rf_in 50

* POWER CHAIN
xin rf_in in_out vdd 0 pa_input
xtaper in_out taper_out vdd 0 pa_taper
xcore taper_out drain b0 b1 b2 b3 0 vdd 0 gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3 pa_core
xmid mid 0 pa_mid
xout drain rf_out 0 pa_outnet

* OUTPUT PAD, BOND WIRE AND LOAD
cpad rf_out 0 150f
lbond rf_out load_node 1n
rload load_node 0 50

* CLOCK
* 40 MHz through 50 ohm with 100 ps edges, rising at 12.5 ns + k 25 ns
vclk clk_src 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* CODE AND LOAD
* Code 15 with load high from the start, as the logic holds them in reset; both change 0.3 ns after
* the rising edge at 112.5 ns, about the logic's clock-to-output delay. Code 0 is the largest step,
* and its load power is the higher, so the comparator's track closes the hold at the next strobe.
vcode code_src 0 pwl(0 {vdd} 112.8n {vdd} 112.9n 0)
rcode0 code_src b0 1k
rcode1 code_src b1 1k
rcode2 code_src b2 1k
rcode3 code_src b3 1k
rload_control code_src load 1k

* DETECTION PATH
xdet rf_out vdet vdd 0 pa_det
xsh vdet vhold track load vdd 0 pa_sh
xcmp vdet vhold clk track better vdd 0 pa_cmp

* WIRE LOADS
* as in classe_pa
cw_rf_out rf_out 0 30f
cw_vdet vdet 0 10f
cw_vhold vhold 0 5f
cw_clk clk 0 20f

.control
save v(vdet) v(vhold) v(track) v(clk) v(b0) v(load_node) v(half) v(vdd)
tran 5p 170n 0 5p
meas tran level find v(half) at=1n

* WINDOWS
* 24 RF periods (9.836 ns): code 15 before its edge, and code 0 settled at the end of the run
let load_power = v(load_node)*v(load_node)/50
meas tran power_code15 avg load_power from=102.5n to=112.336n
meas tran vdet_code15 avg v(vdet) from=102.5n to=112.336n
meas tran power_code0 avg load_power from=160n to=169.836n
meas tran vdet_settled avg v(vdet) from=160n to=169.836n
meas tran ripple pp v(vdet) from=160n to=162.049n

* EDGES
* Sentinels: a failed measure keeps the value it had, so each edge is checked after its measure.
let t_code = -1
let t_track = -1
let t_open = -1
meas tran t_code when v(b0)=$&level fall=1
meas tran t_track when v(track)=$&level rise=1 td=$&t_code
meas tran t_open when v(clk)=$&level rise=1 td=$&t_track
if (t_code < 0) or (t_track < 0) or (t_open < 0)
  echo "sample: no code edge, no strobe that closed the hold, or no rising edge after it; no settling"
  quit 1
end

* READING 10 NS AFTER THE CODE EDGE
* The amplifier's and the detector's settling together, as a share of the step
let t_reading = t_code + 10n
let t_reading_end = t_reading + 0.8196n
meas tran vdet_reading avg v(vdet) from=$&t_reading to=$&t_reading_end

* HOLD SETTLING
* From the code edge to the last sample outside 1 mV of the settled detector reading. The hold must
* be inside the band at the rising edge that opens it; the comparator's reset kick follows that edge.
let outside = (abs(v(vhold) - vdet_settled) gt 1m) and (time ge t_code) and (time le t_open)
let t_settled = vecmax(outside*time)
meas tran vhold_at_open find v(vhold) at=$&t_open
if vecmax(outside) eq 0
  echo "sample: the hold never left the 1 mV band; the code step is too small to measure"
  quit 1
end
if abs(vhold_at_open - vdet_settled) gt 1m
  echo "sample: the hold is not within 1 mV of the settled detector reading when it opens"
  quit 1
end

* PEDESTAL
let t_before = t_open - 1.639n
let t_after = t_open + 1n
let t_after_end = t_after + 3.279n
meas tran vhold_closed avg v(vhold) from=$&t_before to=$&t_open
meas tran vdet_closed avg v(vdet) from=$&t_before to=$&t_open
meas tran vhold_opened avg v(vhold) from=$&t_after to=$&t_after_end

let settle_ns = (t_settled - t_code)*1e9
let step_mv = (vdet_settled - vdet_code15)*1e3
let pout_code15_dbm = 10*log10(power_code15/1m)
let pout_code0_dbm = 10*log10(power_code0/1m)
let slope_mv_per_db = step_mv/(pout_code0_dbm - pout_code15_dbm)
let ripple_mv = ripple*1e3
let reading_error_pct = (vdet_settled - vdet_reading)/(vdet_settled - vdet_code15)*100
let pedestal_mv = (vhold_opened - vhold_closed)*1e3
let held_offset_mv = (vhold_opened - vdet_settled)*1e3
let track_error_mv = (vhold_closed - vdet_closed)*1e3
let vdet_v = vdet_settled
print settle_ns step_mv pout_code15_dbm pout_code0_dbm slope_mv_per_db ripple_mv reading_error_pct
print pedestal_mv held_offset_mv track_error_mv vdet_v
.endc
.end
