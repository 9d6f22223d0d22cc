.subckt pa_det in out vdd vss

* TAP AND DIVIDER
* Cc 34 fF: -j1.9 kOhm at 2.44 GHz beside the 50 ohm load, a mismatch loss under 0.01 dB
XCc in tap sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Cd 20 fF: with the follower's gate and the clamp it leaves 0.4 of the load swing on tap
XCd tap vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cw_tap tap vss 1f

* CLAMP
* Diode from vdd holds the troughs of tap one threshold below vdd, so the mean of tap rises by the tap swing.
* W 4u: near threshold at the 20 uA bleed, so the clamp drops little and the detector's output
* stays above 0.55 V at ss_hot, inside the comparator's common-mode range
XM1 vdd vdd tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rs 76k: 20 uA bleed, so tap falls with the swing within the code window after a step down;
* still 100 times the tap's reactance (94 fF in all at rest, 0.69 kOhm)
XRs tap vss vss sky130_fd_pr__res_high_po w=0.35 l=75

* PEAK FOLLOWER
* Drain at vdd, so the peak current comes from the rail and not through the tap.
* W 30u: moderate inversion at the peaks, about 35 fF on tap
XMd vdd tap peak vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* Rb 16k: 48 uA into the diode-connected reference at tt, 40 uA at ss_hot, 57 uA at ff_cold
XRb vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=15
XMb bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Sink 227 uA at tt, 215 uA at ss_hot, 243 uA at ff_cold. Rdeg 1k narrows the spread from the
* reference's 1.4:1 to 1.13:1. The follower falls with the load power only as fast as the sink
* discharges peak and the filter, so the sink is sized for a step down that settles in the window.
XMs peak bias degen vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
XRdeg degen vss vss sky130_fd_pr__res_high_po w=1 l=2
cw_bias bias vss 1f
* Cp 1.6 pF: the sink droops peak by 40 mV peak to peak over each RF period at tt, 51 mV at ff_cold
XCp peak vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
cw_peak peak vss 2f

* RC FILTER
* 270 ohm and 1.6 pF, then 220 ohm and 1.6 pF: 0.42 and 0.36 ns, 35 dB at 2.44 GHz, which leaves
* 0.7 mV peak to peak of ripple at tt and 1.5 mV at ff_cold. Low resistance and large capacitors,
* because track connects the 0.45 pF hold node to out: the hold's charge moves out by a tenth of
* the step, and the filter restores it from peak within a few nanoseconds.
XRf1 peak filter vss sky130_fd_pr__res_high_po w=4 l=2
XCf1 filter vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
cw_filter filter vss 2f
XRf2 filter out vss sky130_fd_pr__res_high_po w=4 l=1.5
XCo out vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
cw_out out vss 5f
.ends
