.subckt pa_input in out vdd vss
* AC COUPLING
* 0.98 pF against about 18 fF of gate: 98% of the source swing reaches the gate
xcc in gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SELF-BIASED INVERTER
* Wn 4u: 1.3 mS and a gain of 11 at the trip point at tt
xmn out gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Wp is three times Wn, against 2.5 in the taper, so without RF this stage
* rests 16 to 27 mV above the taper's trip point (mismatch sigma 4 mV). At
* tt and ss_hot the taper's second inverter and the final driver then hold
* the switch gate low. At ff and 1.98 V the offset does not hold the chain:
* the coupling capacitor pins the gate, the output follows the core rail
* with a gain of about 3, and the chain's own current through the rail's
* lead keeps it toggling near 300 MHz (idle bench, Design failures). A
* larger offset costs the switch's on-time at ss_hot. With RF the offset
* makes up for the taper's slower rising edge, and the switch gate stays
* above vdd/2 for 47 to 52% of the period at every corner.
xmp out gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* Rf 23k high-po: with RF on, the gate's mean settles within 54 ns of the supply
xrf out gate vss sky130_fd_pr__res_high_po w=0.69 l=48

cw_gate gate vss 3f
cw_out out vss 4f
.ends pa_input
