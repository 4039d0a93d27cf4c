* nfet_01v8 test structure, W 548.9 um, L 2 um, 20 fingers of 27.445 um, in a p-tap ring
.subckt nfet_548p9x2_nf20 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=548.9 l=2 nf=20
.ends
