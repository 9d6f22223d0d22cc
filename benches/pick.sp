* pick: detection loop and calibration logic on three load-power tables, kept code and its deficit
.include ../cells/cal_logic.sp

* SUPPLY
* The rail ramps in 10 ns and has its supply lead and no decoupling of its own.
vdds vdd_src 0 pwl(0 0 10n {vdd})
ldd vdd_src vdd_l 1n
rdd vdd_l vdd 0.2

* CLOCK AND RESET
* 40 MHz through 50 ohm with 100 ps edges, rising at 12.5 ns + k 25 ns; rst_n rises 50 ns after the
* supply. The detector and the hold settle from the ramp within 0.1 mV by 50 ns at tt, ss_hot and
* ff_cold; the whole circuit's bench waits longer, for the input bias and the RFC current.
vclk clk_src 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
rclk clk_src clk_in 50
vrst rst_src 0 pwl(0 0 60n 0 60.1n {vdd})
rrst rst_src rst_n 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* LOGIC
xlogic clk rst_n better b0 b1 b2 b3 load done vdd 0 cal_logic

* CODE TO LOAD POWER
* Binary-weighted resistors from the code outputs set code at vdd times the code over 15, so the
* source follows the logic's own edges. At 1 to 8 MOhm the outputs' drop moves code by under
* 0.01 of a step. code is read within 0 to 15, because the supply starts at 0 V. power_dbm is the
* load power of the table that choice selects: 0 has its maximum at code 10 with neighbours 0.17
* and 0.15 dB below it, 1 rises to code 15, and 2 is flat.
vchoice choice 0 0
rcode0 b0 code 8meg
rcode1 b1 code 4meg
rcode2 b2 code 2meg
rcode3 b3 code 1meg
bpower power_dbm 0 v = v(choice) < 0.5 ? pwl(min(max(15*v(code)/max(v(vdd), 0.5), 0), 15),
+ 0,12.30, 1,12.42, 2,12.54, 3,12.65, 4,12.76, 5,12.86, 6,12.96, 7,13.05,
+ 8,13.13, 9,13.28, 10,13.45, 11,13.30, 12,13.12, 13,12.92, 14,12.70, 15,12.46)
+ : (v(choice) < 1.5 ? pwl(min(max(15*v(code)/max(v(vdd), 0.5), 0), 15),
+ 0,12.20, 1,12.28, 2,12.36, 3,12.44, 4,12.52, 5,12.60, 6,12.68, 7,12.76,
+ 8,12.84, 9,12.92, 10,13.00, 11,13.08, 12,13.16, 13,13.24, 14,13.32, 15,13.50)
+ : 13.00)

* RF SOURCE AND LOAD
* 2.44 GHz through 50 ohm into the 50 ohm load, which takes power_dbm
bsource source 0 v = 2*sqrt(0.1*pwr(10, v(power_dbm)/10))*sin(2*pi*2.44e9*time)
rsource source rf_out 50
rload rf_out 0 50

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
cw_code0 b0 0 15f
cw_code1 b1 0 15f
cw_code2 b2 0 15f
cw_code3 b3 0 15f

* ACCURACY
* At reltol 2e-3 the comparator's input at every strobe stays within 0.06 mV of its value at the
* default 1e-3, at tt, ss_hot and ff_cold, and each run takes a fifth less time.
.option reltol=2e-3

.control
save v(power_dbm) v(b0) v(b1) v(b2) v(b3) v(done) v(vdd)

* SLOTS
* Code 0 is applied in reset and read before rst_n rises; code k from the rising edge at
* 37.5 ns + k 25 ns, read from 5 ns after it. Each window is 24 RF periods, 9.836 ns. The kept
* code is read from 5 ns after done rises at 437.5 ns.
let starts = 37.5n + 25n*vector(16) + 5n
let starts[0] = 50n
let final_start = 442.5n
let window = 9.836n

* A vector made after an analysis belongs to that analysis and is gone after the next one, so the
* loop's vectors are made here.
let index = 0
let code = 0
let start = 0
let stop = 0
let power = 0
let slot_dbm = vector(16)
let best_dbm = 0
let kept_dbm = 0
let kept_code = 0
let deficit_db = 0
let bit = 0
let bit_low = 0
let bit_high = 0
let high_bit = 0
let low_bit = 0
compose weights values 1 2 4 8
let done_low = 0
let supply = 0
let interior_code = 0
let interior_deficit_db = 0
let top_code = 0
let top_deficit_db = 0
let flat_code = 0
let flat_deficit_db = 0

while index < 3
  alter vchoice dc=$&index
  tran 10p 453n 0 10p

  * LOAD POWER OF EVERY CODE
  * Read from power_dbm, the source's own setting: an average of the RF power over 24 periods
  * carries about 0.01 dB of integration error from the uneven time steps.
  let code = 0
  while code < 16
    let start = starts[code]
    let stop = start + window
    let power = -100
    meas tran power avg v(power_dbm) from=$&start to=$&stop
    if power lt 0
      echo "pick: no load power in the slot of code $&code"
      quit 1
    end
    let slot_dbm[code] = power
    let code = code + 1
  end
  let best_dbm = vecmax(slot_dbm)

  * KEPT CODE
  * Each bit and done must sit at a rail over the whole final window, or the code is not read.
  let stop = final_start + window
  let supply = -1
  meas tran supply avg v(vdd) from=$&final_start to=$&stop
  if supply lt 1
    echo "pick: no supply in the final window"
    quit 1
  end
  let done_low = -1
  meas tran done_low min v(done) from=$&final_start to=$&stop
  if done_low < 0.8*supply
    echo "pick: done is not high 15 ns after the search"
    quit 1
  end
  let kept_code = 0
  let bit = 0
  while bit < 4
    let bit_low = -1
    let bit_high = -1
    if bit eq 0
      meas tran bit_low min v(b0) from=$&final_start to=$&stop
      meas tran bit_high max v(b0) from=$&final_start to=$&stop
    end
    if bit eq 1
      meas tran bit_low min v(b1) from=$&final_start to=$&stop
      meas tran bit_high max v(b1) from=$&final_start to=$&stop
    end
    if bit eq 2
      meas tran bit_low min v(b2) from=$&final_start to=$&stop
      meas tran bit_high max v(b2) from=$&final_start to=$&stop
    end
    if bit eq 3
      meas tran bit_low min v(b3) from=$&final_start to=$&stop
      meas tran bit_high max v(b3) from=$&final_start to=$&stop
    end
    let high_bit = bit_low gt 0.8*supply
    let low_bit = (bit_high lt 0.2*supply) and (bit_low gt -0.2*supply)
    if (high_bit eq 0) and (low_bit eq 0)
      echo "pick: bit $&bit of the kept code is not at a rail"
      quit 1
    end
    let kept_code = kept_code + high_bit*weights[bit]
    let bit = bit + 1
  end

  * DEFICIT
  let power = -100
  meas tran power avg v(power_dbm) from=$&final_start to=$&stop
  if power lt 0
    echo "pick: no load power after the search"
    quit 1
  end
  let kept_dbm = power
  let deficit_db = best_dbm - kept_dbm

  if index eq 0
    let interior_code = kept_code
    let interior_deficit_db = deficit_db
  end
  if index eq 1
    let top_code = kept_code
    let top_deficit_db = deficit_db
  end
  if index eq 2
    let flat_code = kept_code
    let flat_deficit_db = deficit_db
  end
  let index = index + 1
end
print interior_code interior_deficit_db top_code top_deficit_db flat_code flat_deficit_db
.endc
.end
