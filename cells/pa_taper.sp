* Two inverters between the input stage and the final driver's 0.65 pF, at
* fanouts of 2.1, 2.4 and 3.3. Gate capacitance is about 1.24 fF per um of
* Wn plus Wp (sizing/tables/inverter_delay.csv).
.subckt pa_taper in out vdd vss
* Wn 28u, Wp 40u: Wp/Wn of 1.43 against the input stage's 3 puts this trip
* point 55 to 67 mV below the input stage's rest (28 mV at ss, -40 C and
* 1.62 V, 91 mV at ff, 125 C and 1.98 V; mismatch sigma about 3.5 mV).
* Without drive this output then sits below 0.4 V and the chain holds the
* switch off. With 20 mV it sat near its own trip point, and at ff the
* chain's current through the core rail's lead kept it toggling near
* 300 MHz (Design failures).
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=5 ad=4.872 as=4.872 pd=35.34 ps=35.34
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Wn 60u, Wp 100u: a trip point low enough to give back the on-time that
* the first inverter's offset takes at ss_hot
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

cw_mid mid vss 8f
cw_out out vss 20f
.ends pa_taper
