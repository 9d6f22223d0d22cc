.subckt pa_sh in hold track load vdd vss

* CONTROL
* open = NOR(track, load); pfet 2u for a 3 fF track input, mirrored inside pa_cmp
XMo1p series track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2p open load series vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo1n open track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo2n open load vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcp close open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcn close open vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp close_b close vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn close_b close vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_open open vss 1f
cw_close close vss 2f
cw_close_b close_b vss 2f

* SWITCH
* The pfet opens one inverter delay after the nfet. The half-size nfet dummy takes back the nfet's
* channel charge and the third-size pfet dummy part of the pfet's, so the pedestal stays positive:
* it adds to the comparator threshold instead of eating it (1.6 mV at tt, sample bench).
* nfet 8u and pfet 6u: the pair is weakest near 1.1 V, the detector's output at tt, where the hold
* is within 1 mV of the settled reading 3.5 ns after track closes it (sample bench).
XMsn in close hold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsp in close_b hold vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdn hold close_b hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdp hold close hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD
* Ch 206 fF beside the comparator's 250 fF input
XCh hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_hold hold vss 5f
.ends
