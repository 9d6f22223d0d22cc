* compare: StrongARM comparator and latch behind the kit clock buffer, threshold and decision time at six common modes

* SUPPLY
* The rail has its supply lead and no decoupling of its own.
vsupply supply 0 {vdd}
rsupply supply supply_l 0.2
lsupply supply_l vdd 1n
vhalf half 0 {vdd/2}

* CLOCK
* 40 MHz from 50 ohm; starts high (reset), strobes at the falling edge at 12.5 ns, rises at 25 ns
vclock clock_source 0 pulse({vdd} 0 12.5n 100p 100p 12.4n 25n)
rclock clock_source clock_in 50
Xbuffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* INPUTS
* inp as the detector output: 250 ohm and 1.6 pF. inn is the hold node of a pa_sh, set through
* 1 MOhm, which holds it for the 25 ns of each run and lets each operating point set it.
vinp inp_source 0 0.8
vinn inn_source 0 0.8
rinp inp_source inp 250
XCinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
rinn inn_source inn 1meg

* COMPARATOR AND ITS LOADS
* track closes the sample-and-hold as in the loop; better drives a kit inverter for the logic's input
Xcmp inp inn clk track better vdd 0 pa_cmp
Xsh inp inn track 0 vdd 0 pa_sh
Xlogic better 0 0 vdd vdd better_n sky130_fd_sc_hd__inv_1

.control
* COMMON MODES
* Six from 0.55 V to 0.3 V below vdd, which span the detector's output at every corner
op
setplot const
let supply = op1.v(supply)
let half_supply = supply/2
let top = supply - 0.3
let commons = 0.55 + (top - 0.55)*vector(6)/5

* A vector made after an analysis belongs to that analysis and is gone after the next one, so the
* loop's vectors are made here.
let index = 0
let common = 0
let low = 0
let high = 0
let trial = 0
let middle = 0
let positive = 0
let negative = 0
let decided = 0
let won = 0
let state = 0
let threshold = 0
let t_strobe = 0
let t_track = 0
let common_mode_v = 0
let threshold_mv = 0
let decision_ns = 0

while index < 6
  let common = commons[index]

  * THRESHOLD
  * Bisection on inp - inn from -30 to 30 mV. A trial reads better just before the rising edge
  * that ends the strobe. Its sentinel is vdd/2, which is neither decision, so a trial that stops
  * short or a latch left between the rails stops the run instead of reading as a loss. The first
  * two trials check that the range holds the threshold.
  let low = -30m
  let high = 30m
  let trial = 0
  repeat 13
    let middle = (low + high)/2
    if trial eq 0
      let middle = low
    end
    if trial eq 1
      let middle = high
    end
    let positive = common + middle/2
    let negative = common - middle/2
    alter vinp dc = $&positive
    alter vinn dc = $&negative
    tran 20p 24.6n 0 20p
    let decided = 0
    let state = supply/2
    meas tran state find v(better) at=24.5n
    if state > 0.8*supply
      let won = 1
      let decided = 1
    end
    if state < 0.2*supply
      let won = 0
      let decided = 1
    end
    if decided eq 0
      echo "compare: undecided trial at $&common V common mode and $&middle V"
      quit 1
    end
    if (trial eq 0) and (won eq 1)
      echo "compare: the threshold lies below -30 mV at $&common V common mode"
      quit 1
    end
    if (trial eq 1) and (won eq 0)
      echo "compare: the threshold lies above 30 mV at $&common V common mode"
      quit 1
    end
    if trial > 1
      if won eq 1
        let high = middle
      else
        let low = middle
      end
    end
    let trial = trial + 1
  end
  let threshold = (low + high)/2

  * DECISION TIME
  * 1 mV beyond the threshold, from clk falling at the buffer output to track at vdd/2
  let positive = common + (threshold + 1m)/2
  let negative = common - (threshold + 1m)/2
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  tran 10p 16n 0 10p
  let t_strobe = -1
  let t_track = -1
  meas tran t_strobe when v(clk)=$&half_supply fall=1
  meas tran t_track when v(track)=$&half_supply rise=1
  if (t_strobe < 0) or (t_track < t_strobe)
    echo "compare: no decision at 1 mV beyond the threshold at $&common V common mode"
    quit 1
  end

  let common_mode_v = common
  let threshold_mv = threshold*1e3
  let decision_ns = (t_track - t_strobe)*1e9
  print common_mode_v threshold_mv decision_ns
  let index = index + 1
end
.endc
.end
