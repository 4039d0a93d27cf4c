* pfet_01v8 test structure, W 0.42 um, L 0.15 um, 1 finger, in an n-well ring
.subckt pfet_0p42x0p15 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
.ends
