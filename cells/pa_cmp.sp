.subckt pa_cmp inp inn clk track better vdd vss

* STROBE
* strobe is high while clk is low; drives the tail and four reset pfets
XMsp strobe clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn strobe clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_strobe strobe vss 3f

* PREAMP BIAS
* Rref 65k: 17 uA into the reference, tail 2x: 32 uA at tt
XRref vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=64
XMref bias bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
cw_bias bias vss 1f

* PREAMP PAIR
* Unit finger 12u/1.2u, 2.5 uA each at tt: weak inversion.
* Built-in threshold: inp has 6 units and inn has 7, so inp must exceed inn by n Vt ln(7/6): 7.0 mV at
* 27 C, 6.2 mV at -40 C and 8.6 mV at 125 C for common modes from 0.7 V up (compare bench). At 0.55 V
* the tail nears the edge of saturation, and it is 6.7, 5.3 and 8.6 mV there. Over 10 mismatch samples
* at tt it spans 4.5 to 8.3 mV. A seventh inp unit with its gate at vss keeps both drains equal.
XMpa drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=72 l=1.2 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
XMpd drain_p vss tail vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMpb drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=84 l=1.2 nf=7 ad=13.92 as=13.92 pd=98.32 ps=98.32
cw_tail tail vss 3f

* CASCODES
* Gates at vdd: StrongARM kickback stops at the cascodes instead of reaching the hold capacitor
XMca out_inp vdd drain_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMcb out_inn vdd drain_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* LOADS
* RL 22.8k: 0.40 and 0.45 V of drop at tt, a gain of 7.9
XRla vdd out_inp vss sky130_fd_pr__res_high_po w=1 l=69
XRlb vdd out_inn vss sky130_fd_pr__res_high_po w=1 l=69
* 53 fF each: 1.9 ns output pole; they also hold down the StrongARM's kick on these nodes
XCla out_inp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XClb out_inn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_out_inp out_inp vss 3f
cw_out_inn out_inn vss 3f

* STRONGARM
* Input 16u/0.6u and latch 8u/0.5u: their offsets reach the comparator's input divided by the preamp's gain
XMt common strobe vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMia stage_p out_inn common vss sky130_fd_pr__nfet_01v8 w=16 l=0.6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMib stage_n out_inp common vss sky130_fd_pr__nfet_01v8 w=16 l=0.6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMnp latch_p latch_n stage_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMnn latch_n latch_p stage_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMpp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMpn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMrp latch_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn latch_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsp stage_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsn stage_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_common common vss 2f
cw_latch_p latch_p vss 3f
cw_latch_n latch_n vss 3f

* OUTPUT INVERTERS
* Equal on both sides. Trip at 0.75 V at tt, so track stays low while both outputs sag before regeneration.
XMtp track latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtn track latch_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp mirror latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmn mirror latch_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* DUMMY LOAD
* Copy of the track input of pa_sh and its wire, on mirror
XMdp vdd mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn vss mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_mirror mirror vss 5f
cw_track track vss 5f

* SR LATCH
* NOR pair behind the inverters, so its state-dependent input capacitance never loads the StrongARM.
* better rises when track fires and falls when mirror fires; both are low from the rising edge on.
XMap series_a mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp better better_b series_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMan better mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbn better better_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcp series_b track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2 better_b better series_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn better_b track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdn2 better_b better vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_better better vss 3f
cw_better_b better_b vss 2f
.ends
