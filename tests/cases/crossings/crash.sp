divider stand-in that names a missing subcircuit
vin in 0 {vdd}
r1 in out 10k
r2 out 0 10k
xbroken out 0 nokit
.control
op
let ratio = v(out) / v(in)
print ratio
.endc
.end
