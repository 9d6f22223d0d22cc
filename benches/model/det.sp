model block: detector reading against the load's peak amplitude
* 2.44 GHz through 50 ohm into the 50 ohm load, stepped from 6 to 18 dBm in 2 dB steps of 30 ns,
* the span of load power over the corners. Each reading is the mean over the step's last 24 RF
* periods, after 20 ns of settling.
vdds vdd 0 {vdd}
bpower power_dbm 0 v = 6 + 2*min(floor(time/30n), 6)
bsource source 0 v = 2*sqrt(0.1*pwr(10, v(power_dbm)/10))*sin(2*pi*2.44e9*time)
rsource source rf_out 50
rload rf_out 0 50
cw_rf_out rf_out 0 30f
xdet rf_out vdet vdd 0 pa_det
* the hold and the comparator's input that the reading drives
cload vdet 0 0.5p
.control
let step = 0
let from = 0
let to = 0
let reading = 0
let level = 0
tran 10p 210n 0 10p
while step < 7
  let from = step*30n + 20n
  let to = from + 24/2.44e9
  let reading = -1
  meas tran reading avg v(vdet) from=$&from to=$&to
  if reading lt 0
    echo "det: no reading at step $&step"
    quit 1
  end
  let level = 6 + 2*step
  echo "vdet_$&level = $&reading"
  let step = step + 1
end
.endc
.end
