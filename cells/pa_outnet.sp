* Series L2-C2 at a loaded Q of 3, then a low-pass L-match whose series
* reactance is carried by the L2-C2 branch, so there is no second coil.
* R at the drain is 16 ohm: 11.2 ohm of match and 4.8 ohm of coil loss.
.include ../models/coil.sp

.subckt pa_outnet drain out vss
* L2 3.13 nH: 3 times R at 2.44 GHz
xl2 drain n1 vss coil

* C2 4.3 pF: leaves the match's reactance and 11.5 ohm (0.7 R) of excess
* reactance with the output pad and bond wire. Against 0.6 R it gains 0.5
* points of drain efficiency at ss_hot for 0.08 dB of load power.
xc2 n1 out sky130_fd_pr__cap_mim_m3_1 w=46 l=46

* CM 2.43 pF: the L-match's shunt arm, Q 1.86 from 50 ohm down to 11.2 ohm.
* With the 150 fF pad and the 1 nH bond wire the drain sees 16.2 ohm at tt.
xcm out vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3

cw_n1 n1 vss 30f
cw_out out vss 40f
.ends pa_outnet
