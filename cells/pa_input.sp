.subckt pa_input in out vdd vss
* AC COUPLING
* 0.98 pF against about 32 fF of gate: 97% of the source swing reaches the gate
xcc in gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SELF-BIASED INVERTER
* Wn 8u: 2.5 mS and a gain of 11 at the trip point at tt. At 4u the output
* swung too little at ss_hot, and the trip offset that holds the chain off
* without drive cost the switch a quarter of its on-time (Design failures).
xmn out gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Wp three times Wn: without drive this stage rests at its own trip point,
* above the taper's first inverter's (pa_taper)
xmp out gate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
* Rf 23k high-po: with RF on, the gate's mean settles within 49 ns of the supply
xrf out gate vss sky130_fd_pr__res_high_po w=0.69 l=48

cw_gate gate vss 3f
cw_out out vss 4f
.ends pa_input
