* pfet_01v8 test structure, W 16 um, L 4 um, 4 fingers, in an n-well ring
.subckt pfet_16x4_nf4 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4
.ends
