* The drawn core: final driver, cascoded switch with its gate bypass, and
* the shunt bank. The nodes that the stress rows probe (switch gate, cascode
* source and gate, the bank's switched nodes and gates) are ports, so a
* bench finds them under the same names on the schematic and on the
* extracted netlist.
.subckt pa_core in drain b0 b1 b2 b3 vdd vss gate mid cg n0 n1 n2 n3 g0 g1 g2 g3

* FINAL DRIVER
* Its own rail vdrv, fed from vdd through a small poly resistor: the mean
* gate current drops vdrv, so the switch gate's high level sits below vdd
* and |vdg| of the thin switch stays under 1.98 V at ff_cold.
* 8 ohm: about 60 mV drop at the 7 mA gate current of ff_cold
xrfeed vdd vdrv sky130_fd_pr__res_generic_po w=6 l=1
* 40 pF holds the per-cycle gate charge to under 70 mV of ripple
xcdrv vdrv dmp sky130_fd_pr__cap_mim_m3_1 w=140 l=140
* 1 ohm damps the decap against the supply lead
xrdmp dmp vss sky130_fd_pr__res_generic_po w=48 l=1
* Wn 200u into the 1.9 pF gate of the 1000u switch. A wider final stage
* loads the taper and shortens the on-time at ss_hot, which costs more
* than its faster edges gain.
xmdn gate in vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
* Wp 540u: 2.7 times Wn, so the gate is above vdd/2 for 51% of the period at tt
* and 48% at ss_hot (above 0.5 V: 58% and 55%)
xmdp gate in vdrv vdd sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=108 ad=78.3 as=79.75 pd=571.3 ps=581.9

* SWITCH
* W 1000u in 10u fingers: 0.8 ohm at tt, 1.1 ohm at ss_hot, so the
* cascode's source stays low and its gate drive high
xmsw mid gate vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6

* CASCODE
* W 2970u, L 0.5u in 15u fingers, in three instances because the kit's
* bins end at 1 mm. Wider gains 0.4 dB at ss_hot for 5 mW more at tt and
* more drain capacitance (Design failures).
xmcas1 drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 w=990 l=0.5 nf=66 ad=316.8 as=326.4 pd=1032.2 ps=1063.5
xmcas2 drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 w=990 l=0.5 nf=66 ad=316.8 as=326.4 pd=1032.2 ps=1063.5
xmcas3 drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 w=990 l=0.5 nf=66 ad=316.8 as=326.4 pd=1032.2 ps=1063.5

* CASCODE GATE
* 90 pF beside the cascode, about 45 times the 1.9 pF that couples the
* drain swing into cg on the extracted core (1.7 pF of the cascode's own
* and 0.15 pF of strap). 60 pF left 89 mV of ripple at tt.
xrcg vdd cg sky130_fd_pr__res_generic_po w=2.5 l=1
xccg1 cg vss sky130_fd_pr__cap_mim_m3_1 w=150 l=150
xccg2 cg vss sky130_fd_pr__cap_mim_m3_1 w=150 l=150

* BANK
* Identical 5.6u MIM units, 1, 2, 4 and 8 to a bit, each bit switched to
* ground by an nfet_g5v0d10v5 of 80u a unit: 50 ohm against the unit's
* 990 ohm when on, 34 fF in series with the unit when off, so code 0
* carries about 22 fF a unit and the LSB is about 44 fF, C1/21. Narrower
* switches save code 0's capacitance, but the drain's turn-on edge then
* drives an on node to -0.75 V, the lossy bit draws more current when it
* turns on, and the RFC takes longer than the slot delay to follow
* (Design failures). Each switched node is biased from the drain through
* high_po and to vss through an equal one, so its mean sits at half of vpa
* and its troughs stay near ground while the switch is off. At vpa the
* troughs would clear ground by 0.5 V, but each bit that turns on would
* pull twice the charge out of the drain, whose DC the RFC restores too
* slowly for the search's slots at ss_hot. R times the node capacitance
* is about 3 ns.
xc0_0 drain n0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xms0 n0 g0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=25.6 as=32 pd=85.12 ps=106.4
xrb0 drain n0 vss sky130_fd_pr__res_high_po w=0.35 l=70
xrd0 n0 vss vss sky130_fd_pr__res_high_po w=0.35 l=70

xc1_0 drain n1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_1 drain n1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xms1 n1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=51.2 as=57.6 pd=170.24 ps=191.52
xrb1 drain n1 vss sky130_fd_pr__res_high_po w=0.35 l=35
xrd1 n1 vss vss sky130_fd_pr__res_high_po w=0.35 l=35

xc2_0 drain n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2_1 drain n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2_2 drain n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2_3 drain n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xms2 n2 g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=32 ad=102.4 as=108.8 pd=340.48 ps=361.76
xrb2 drain n2 vss sky130_fd_pr__res_high_po w=0.35 l=17.5
xrd2 n2 vss vss sky130_fd_pr__res_high_po w=0.35 l=17.5

xc3_0 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_1 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_2 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_3 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_4 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_5 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_6 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_7 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xms3 n3 g3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=640 l=0.5 nf=64 ad=204.8 as=211.2 pd=680.96 ps=702.24
xrb3 drain n3 vss sky130_fd_pr__res_high_po w=0.35 l=9
xrd3 n3 vss vss sky130_fd_pr__res_high_po w=0.35 l=9

* BANK GATE BUFFERS
* The gate of bit 3 is about 1 pF, switched in about 0.5 ns.
xmn0a nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0a nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn0b g0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0b g0 nb0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmn1a nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1a nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1b g1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1b g1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmn2a nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2a nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2b g2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2b g2 nb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmn3a nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3a nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn3b g3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3b g3 nb3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends pa_core
