* pfet_01v8 test structure, W 2 um, L 0.15 um, 4 fingers, in an n-well ring
.subckt pfet_2x0p15_nf4 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4
.ends
