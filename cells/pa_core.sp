* The drawn core: final driver, cascoded switch with its gate bypass, and
* the shunt bank. The nodes that the stress rows probe (switch gate, cascode
* source and gate, the bank's switched nodes and gates) are ports, so a
* bench finds them under the same names on the schematic and on the
* extracted netlist.
.subckt pa_core in drain b0 b1 b2 b3 pset vdd vss gate gateb mid cg n0 n1 n2 n3 g0 g1 g2 g3

* FINAL DRIVER
* Its own rail vdrv, fed from vdd through a small poly resistor: the mean
* gate current drops vdrv, so the switch gate's high level sits below vdd
* and |vdg| of the thin switch stays under 1.98 V at ff_cold.
* 8 ohm: about 60 mV drop at the 7 mA gate current of ff_cold
xrfeed vdd vdrv sky130_fd_pr__res_generic_po w=6 l=1
* 8 pF, damped by 5 ohm, for segment a's gate charge
xcdrva vdrv dmpa sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xrdmpa dmpa vss sky130_fd_pr__res_generic_po w=9.6 l=1

* Segment a, a fifth of the driver, always on. Wp is 2.7 times Wn, so the
* gate is above vdd/2 for about half the period.
xmdna gate in vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.78
xmdpa gate in vdrv vdd sky130_fd_pr__pfet_01v8 w=110 l=0.15 nf=22 ad=15.95 as=17.4 pd=116.38 ps=122.7

* Segment b, four fifths, off while pset is high: the header cuts its
* rail and the pull-down holds its switch gate low. The header is wide
* because its drop lowers the switch gate's high level where that costs
* most: at 400u ss_hot lost 0.2 dB of load power against 1600u.
xmhdr vdrvb pset vdrv vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=80 ad=232 as=235.2 pd=1632.2 ps=1654.4
* 32 pF for segment b's edges, damped by 0.5 ohm: 1.25 ohm cost 0.05 dB at ss_hot
xcdrvb vdrvb dmpb sky130_fd_pr__cap_mim_m3_1 w=126 l=126
xrdmpb dmpb vss sky130_fd_pr__res_generic_po w=96 l=1
xmdnb gateb in vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xmdpb gateb in vdrvb vdd sky130_fd_pr__pfet_01v8 w=430 l=0.15 nf=86 ad=62.35 as=63.8 pd=454.94 ps=465.52
xmpd gateb pset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SWITCH
* W 1000u in 10u fingers: 0.8 ohm at tt, 1.1 ohm at ss_hot, so the
* cascode's source stays low and its gate drive high. A fifth on gate,
* four fifths on gateb.
xmswa mid gate vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=30.45 pd=205.8 ps=216.09
xmswb mid gateb vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=80 ad=116 as=117.45 pd=823.2 ps=833.49

* CASCODE
* W 3300u, L 0.5u in 15u fingers, in four instances because the kit's
* bins end at 1 mm. It stays in triode at ss_hot's current peak with
* the common-node coil.
xmcas1 drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 w=825 l=0.5 nf=55 ad=264 as=273.6 pd=860.2 ps=891.8
xmcas2 drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 w=825 l=0.5 nf=55 ad=264 as=273.6 pd=860.2 ps=891.8
xmcas3 drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 w=825 l=0.5 nf=55 ad=264 as=273.6 pd=860.2 ps=891.8
xmcas4 drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 w=825 l=0.5 nf=55 ad=264 as=273.6 pd=860.2 ps=891.8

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
* high_po and to vss through one a third as long, so its mean sits at a
* quarter of vpa, its troughs stay within about 0.3 V below ground while
* the switch is off (down to -1.0 V in the first cycles after a bit turns
* off, at ff_cold), and a bit that turns on pulls a quarter of the charge
* out of the drain that a bias at vpa would. R times the node capacitance
* is about 0.6 ns: a bit that turns off charges its node through these
* resistors, and at 2.5 ns code 8's slot at ss_hot was still settling
* (Design failures).
xc0_0 drain n0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xms0 n0 g0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=25.6 as=32 pd=85.12 ps=106.4
xrb0 drain n0 vss sky130_fd_pr__res_high_po w=0.35 l=26.25
xrd0 n0 vss vss sky130_fd_pr__res_high_po w=0.35 l=8.75

xc1_0 drain n1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_1 drain n1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xms1 n1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=51.2 as=57.6 pd=170.24 ps=191.52
xrb1 drain n1 vss sky130_fd_pr__res_high_po w=0.35 l=13.1
xrd1 n1 vss vss sky130_fd_pr__res_high_po w=0.35 l=4.4

xc2_0 drain n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2_1 drain n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2_2 drain n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2_3 drain n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xms2 n2 g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=32 ad=102.4 as=108.8 pd=340.48 ps=361.76
xrb2 drain n2 vss sky130_fd_pr__res_high_po w=0.35 l=6.6
xrd2 n2 vss vss sky130_fd_pr__res_high_po w=0.35 l=2.2

xc3_0 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_1 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_2 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_3 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_4 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_5 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_6 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc3_7 drain n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xms3 n3 g3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=640 l=0.5 nf=64 ad=204.8 as=211.2 pd=680.96 ps=702.24
xrb3 drain n3 vss sky130_fd_pr__res_high_po w=0.35 l=3.4
xrd3 n3 vss vss sky130_fd_pr__res_high_po w=0.35 l=1.1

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
