model block: output network's input impedance and efficiency at 2.44 GHz
* The network as the amplifier loads it: output pad and bond wire, 50 ohm, the detector's tap.
vdds vdd 0 {vdd}
vin drain 0 dc 0 ac 1
xout drain rf_out 0 pa_outnet
cpad rf_out 0 150f
lbond rf_out load 1n
rload load 0 50
xdet rf_out vdet vdd 0 pa_det
.control
ac lin 1 2.44g 2.44g
let zin = -v(drain)/i(vin)
let rin = real(zin)
let xin = imag(zin)
let pin = 0.5*real(v(drain)*conj(-i(vin)))
let pload = 0.5*mag(v(load))^2/50
let eta = pload/pin
print rin xin eta
.endc
.end
