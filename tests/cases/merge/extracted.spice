* three devices drawn as fingers, in the form Magic writes
.subckt core a b d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=3 ps=12 w=4 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=5 pd=14 as=7 ps=16 w=4 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=11 pd=18 as=13 ps=20 w=4 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=4 l=0.5
X4 d a s vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=400 l=0.5
X5 s a d vss sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=4 as=3 ps=4 w=400 l=0.5
X6 d a s vss sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=6 as=5 ps=6 w=400 l=0.5
X7 s a d vss sky130_fd_pr__nfet_g5v0d10v5 ad=7 pd=8 as=7 ps=8 w=400 l=0.5
X8 a b sky130_fd_pr__cap_mim_m3_1 l=5.6 w=5.6
Cw0 d g 1.5e-15
.ends core
