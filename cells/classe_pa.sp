* The whole amplifier: driver chain, cascoded switch, shunt bank, output
* network, detection path and the calibration machine. The clock enters
* through a kit clock buffer that feeds both the comparator and the logic.
.subckt classe_pa rf_in rf_out drain vdd vss clk rst_n done b0 b1 b2 b3
* DRIVER
xin rf_in in_out vdd vss pa_input
xtaper in_out taper_out vdd vss pa_taper

* CORE AND OUTPUT NETWORK
* pset is held low: the second output-power setting is not brought out yet.
xcore taper_out drain b0 b1 b2 b3 vss vdd vss gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3 pa_core
xmid mid vss pa_mid
xout drain rf_out vss pa_outnet

* CORE RAIL DECOUPLING
xdecap vdd vss pa_decap

* DETECTION
xdet rf_out vdet vdd vss pa_det
xsh vdet vhold track load vdd vss pa_sh
xcmp vdet vhold clkb track better vdd vss pa_cmp

* CLOCK AND LOGIC
xclkbuf clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
xlogic clkb rst_n better b0 b1 b2 b3 load done vdd vss cal_logic

* WIRE LOADS
cw_rf_out rf_out vss 30f
cw_vdet vdet vss 10f
cw_vhold vhold vss 5f
cw_clkb clkb vss 20f
cw_code0 b0 vss 15f
cw_code1 b1 vss 15f
cw_code2 b2 vss 15f
cw_code3 b3 vss 15f
.ends classe_pa
