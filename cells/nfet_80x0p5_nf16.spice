* nfet_01v8 test structure, W 80 um, L 0.5 um, 16 fingers, in a p-tap ring
.subckt nfet_80x0p5_nf16 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16
.ends
