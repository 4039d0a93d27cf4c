* nfet_01v8 test structure, W 1 um, L 8 um, 1 finger, in a p-tap ring
.subckt nfet_1x8 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
.ends
