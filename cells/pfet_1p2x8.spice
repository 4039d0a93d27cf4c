* pfet_01v8 test structure, W 1.2 um, L 8 um, 1 finger, in an n-well ring
.subckt pfet_1p2x8 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 w=1.2 l=8 nf=1
.ends
