* The cascode's common node to ground through Lm and the DC block Cb. Lm
* returns part of the charge that the common node's 4 pF takes while the
* switch is off, which the switch would otherwise dump at every turn-on.
.include ../models/coil.sp

.subckt pa_mid mid vss
* Lm 1.16 nH: square met5 spiral, 2 turns, outer side 250 um, trace
* 30 um, spacing 2 um, trace length 1500 um (modified Wheeler). Rs is
* 1650 um of 30 um met5 (1.52 ohm), 85% of the loss of a Q of 10 at
* 2.44 GHz; the substrate network carries the rest. Oxide 45000 um2.
xlm mid cb vss coil ls=1.16n width=30 length=1650 cs=8f cox=119f rsi=680 csi=22f

* Cb 40 pF: cancels 0.11 nH of Lm at 2.44 GHz, 0.12 nH at the MIM's low
* corner, and puts the Lm-Cb resonance near 0.75 GHz.
xcb cb vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* SNUBBER
* Cb and the 100 nH RFC form a series resonance near 80 MHz through the
* cascode, which a bank code change rings. 40 ohm, near sqrt(RFC/Cb), in
* series with 80 pF damps it, so code 8's slot settles at ss_hot; at
* 2.44 GHz it carries under a twentieth of Lm's current.
xrsn cb sn sky130_fd_pr__res_generic_po w=3 l=2.5
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=200 l=200

cw_cb cb vss 50f
.ends pa_mid
