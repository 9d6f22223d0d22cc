divider stand-in: half of vdd
vin in 0 {vdd}
r1 in out 10k
r2 out 0 10k
.control
op
let ratio = v(out) / v(in)
print ratio
.endc
.end
