* Core-rail decoupling on the die: 200 pF, half of it damped by 1 ohm, so
* the rail does not ring against the supply lead.
.subckt pa_decap vdd vss
xc1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=160 l=160
xc2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=160 l=160
xc3 vdd damp sky130_fd_pr__cap_mim_m3_1 w=160 l=160
xc4 vdd damp sky130_fd_pr__cap_mim_m3_1 w=160 l=160
* 1 ohm: about the characteristic impedance of 1 nH against 100 pF
xrdamp damp vss sky130_fd_pr__res_generic_po w=48 l=1
.ends pa_decap
