* Amplifier for the search bench: ideal sources with known currents and node
* voltages. The code steps on the bench's own clock timing: code k from
* 0.3 ns after the k-th rising clk edge after reset release (112.55 ns +
* (k - 1) 25 ns), code 4 from the 16th, when done rises. The inner nets
* carry the names that the bench probes.
.subckt classe_pa rf_in rf_out drain vdd vss clk rst_n done b0 b1 b2 b3 tail=0 bank3=2.2
rin rf_in vss 50

* CODE
vb0 b0 vss pwl(0 0 112.825n 0 112.875n {vdd} 137.825n {vdd} 137.875n 0 162.825n 0 162.875n {vdd}
+ 187.825n {vdd} 187.875n 0 212.825n 0 212.875n {vdd} 237.825n {vdd} 237.875n 0 262.825n 0 262.875n {vdd}
+ 287.825n {vdd} 287.875n 0 312.825n 0 312.875n {vdd} 337.825n {vdd} 337.875n 0 362.825n 0 362.875n {vdd}
+ 387.825n {vdd} 387.875n 0 412.825n 0 412.875n {vdd} 437.825n {vdd} 437.875n 0 462.825n 0 462.875n {vdd}
+ 487.825n {vdd} 487.875n 0)
vb1 b1 vss pwl(0 0 137.825n 0 137.875n {vdd} 187.825n {vdd} 187.875n 0 237.825n 0 237.875n {vdd}
+ 287.825n {vdd} 287.875n 0 337.825n 0 337.875n {vdd} 387.825n {vdd} 387.875n 0 437.825n 0 437.875n {vdd}
+ 487.825n {vdd} 487.875n 0)
vb2 b2 vss pwl(0 0 187.825n 0 187.875n {vdd} 287.825n {vdd} 287.875n 0 387.825n 0 387.875n {vdd})
vb3 b3 vss pwl(0 0 287.825n 0 287.875n {vdd} 487.825n {vdd} 487.875n 0)
vdone done vss pwl(0 0 487.825n 0 487.875n {vdd})

* LOAD
* 1 V at code 0; bits 0 to 3 add 0.02, -0.03, 0.01 and -0.02 V, so code 5
* is the best at 1.03 V and code 4, kept, gives 1.01 V. Second and third
* harmonics of 0.05 and 0.03 of the fundamental. A tail raises code 6's
* amplitude by that fraction at its edge and falls to nothing at its
* slot's end.
venvelope envelope vss pwl(0 1 237.875n 1 237.9n {1 + tail} 252.4n 1)
brf rf_out vss v = v(envelope) * (1 + (0.02 * v(b0) - 0.03 * v(b1) + 0.01 * v(b2) - 0.02 * v(b3)) / {vdd})
+ * (sin(6.283185307 * 2.44e9 * time) + 0.05 * sin(2 * 6.283185307 * 2.44e9 * time + 0.7)
+ + 0.03 * sin(3 * 6.283185307 * 2.44e9 * time + 1.1))

* DRAIN
* 40 mA from the drain pin. Through 2 ohm the pin follows one RF period of
* a known shape: 1.6 V at the switch's turn-on, 0.45 V at the current peak
* from 100 to 140 ps, 3.2 V at its peak. The shape's mean is the pin's DC
* level at 40 mA, 1.2 V less 40 mA in 0.7 ohm, so no DC flows in the 2 ohm.
idrain drain vss pwl(0 0 10n 40m)
rdrain drain drain_shape 2
vdrain_level drain_level vss pwl(0 0 10n 1.172)
vdrain_shape drain_shape drain_level pwl(0 0.428 25p 0.428 45p -0.972 90p -0.972 100p -0.722 140p -0.722
+ 150p -0.972 235p -0.972 300p 2.028 330p 2.028 380p 0.36763 409.836066p 0.428) r=0

* CORE RAIL
* 10 mA, and 5 mA at 2 f0
ivdd vdd vss sin(10m 5m 4.88g)

* STACK
* The switch gate crosses 0.5 V at 10 ps rising and 255.9 ps falling, a
* 60% duty. v(mid) is highest while the gate is high from 110 to 130 ps,
* and higher still while the gate rises or falls. The cascode gate sits
* at 1.70 V while the switch is on and 1.80 V while it is off.
vgate gate vss pwl(0 0 35p 1.75 230.9p 1.75 265.9p 0 409.836066p 0) r=0
vmid mid vss pwl(0 0.9 10p 0.9 30p 0.2 100p 0.2 110p 0.35 130p 0.35 140p 0.2 240p 0.2 265.9p 0.9
+ 409.836066p 0.9) r=0
bcg cg vss v = 1.8 - 0.1 * v(gate) / 1.75

* BANK
* Switched nodes around the drain's DC level. Bit 2's node steps up 1.5 V
* for 1 ns in code 9's slot; bit 3's steps up 3 V at 40 ns, before the
* search. Bank gates follow the code.
vn0 n0 vss sin(1.172 1.0 2.44g)
vn1 n1 vss sin(1.172 1.5 2.44g)
vn2 n2 n2_step sin(1.172 1.8 2.44g)
vn2_step n2_step vss pwl(0 0 330n 0 330.05n 1.5 331.05n 1.5 331.1n 0)
vn3 n3 n3_step sin(1.172 {bank3} 2.44g)
vn3_step n3_step vss pwl(0 0 40n 0 40.05n 3 41.05n 3 41.1n 0)
bg0 g0 vss v = v(b0)
bg1 g1 vss v = v(b1)
bg2 g2 vss v = v(b2)
bg3 g3 vss v = v(b3)

* DETECTION PATH
* better is high across the rising clk edges at 87.55 ns (in reset), 112.55
* (applies code 1), 137.55, 237.55 and 487.55 (decide codes 1, 5 and 15)
* and 512.55 (after the search), and from 300.2 to 310 ns, between edges.
vvdet vdet vss 0.62
vvhold vhold vss 0.6
vtrack track vss 0
vload load vss pwl(0 {vdd} 110.05n {vdd} 110.1n 0)
vbetter better vss pwl(0 0 82.5n 0 82.55n {vdd} 92.5n {vdd} 92.55n 0 107.5n 0 107.55n {vdd} 117.5n {vdd}
+ 117.55n 0 132.5n 0 132.55n {vdd} 142.5n {vdd} 142.55n 0 232.5n 0 232.55n {vdd} 242.5n {vdd} 242.55n 0
+ 300.2n 0 300.25n {vdd} 310n {vdd} 310.05n 0 482.5n 0 482.55n {vdd} 492.5n {vdd} 492.55n 0
+ 507.5n 0 507.55n {vdd} 517.5n {vdd} 517.55n 0)
.ends classe_pa
