cal_logic smoke: 40 MHz search in which codes 3 and 9 win

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/cal_logic.sp

.param vdd=1.8
* better_high = 0 turns this into the case in which no code wins
.param better_high={vdd}

* SUPPLY
vsupply vdd_source 0 {vdd}
lsupply vdd_source vdd_wire 1n
rsupply vdd_wire vdd 0.2
cdecouple vdd 0 10p

* CLOCK AND RESET
* rising edges at 5.05 ns + k 25 ns; the first after release is at 80.05 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 60n 0 60.1n {vdd})
rrst rst_source rst_n 50

* COMPARATOR DECISIONS
* Codes 3 and 9 are applied from 130.05 and 280.05 ns. Each decision rises 0.5 ns after the
* strobe at the falling edge of that code's cycle and lasts until the next strobe.
vbetter better_source 0 pwl(0 0 143n 0 143.1n {better_high} 168n {better_high} 168.1n 0
+ 293n 0 293.1n {better_high} 318n {better_high} 318.1n 0)
rbetter better_source better 50

* DEVICE UNDER TEST
xlogic clk rst_n better b0 b1 b2 b3 load done vdd 0 cal_logic
cload_b0 b0 0 20f
cload_b1 b1 0 20f
cload_b2 b2 0 20f
cload_b3 b3 0 20f
cload_load load 0 20f
cload_done done 0 20f

.meas tran load_fall when v(load)={vdd/2} fall=1
.meas tran done_rise when v(done)={vdd/2} rise=1
.meas tran done_rise_time trig v(done) val={0.1*vdd} rise=1 targ v(done) val={0.9*vdd} rise=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk rst_n better b0 b1 b2 b3 load done
tran 20p 530n
wrdata cal_logic_smoke.txt v(clk) v(rst_n) v(better) v(b0) v(b1) v(b2) v(b3) v(load) v(done)
quit
.endc
.end
