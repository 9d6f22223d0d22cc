* Series L2-C2 at a loaded Q of 3, then a low-pass L-match whose series
* reactance is carried by the L2-C2 branch, so there is no second coil.
* R at the drain is 13.5 ohm at tt with the pads and the detector's tap:
* 9.3 ohm of match and 4.2 ohm of coil loss. 15.8 ohm gave 0.33 dB less
* load power at ss_hot with the common-node coil.
.include ../models/coil.sp

.subckt pa_outnet drain out vss
* L2 2.66 nH, 3 times R at 2.44 GHz: square met5 spiral, 3.5 turns,
* outer side 241 um, trace 20 um, spacing 2 um, trace length 2324 um
* (modified Wheeler). Rs is 2556 um of 20 um met5 (3.54 ohm), its DC
* resistance and 10% of crowding, 88% of the loss of a Q of 10 at
* 2.44 GHz; the substrate network carries the rest. Oxide 46000 um2.
xl2 drain n1 vss coil ls=2.66n width=20 length=2556 cs=13f cox=124f rsi=2.55k csi=23f

* C2 6.1 pF: leaves the match's reactance and 9.8 ohm (0.73 R) of excess
* reactance with the output pad and bond wire. Against 0.6 R it gains 0.5
* points of drain efficiency at ss_hot for 0.08 dB of load power.
xc2 n1 out sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7

* CM 2.63 pF: the L-match's shunt arm, with the 150 fF pad, the 1 nH bond
* wire and the detector's tap from 50 ohm down to 10 ohm.
xcm out vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36

cw_n1 n1 vss 30f
cw_out out vss 40f
.ends pa_outnet
