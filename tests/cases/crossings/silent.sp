divider stand-in that prints no figure
vin in 0 {vdd}
r1 in out 10k
r2 out 0 10k
.control
op
let ratio = v(out) / v(in)
.endc
.end
