* nfet 1:1 current mirror in common centroid, two units of 2/16 um a side; the twelve dummies are shorted and left out
.subckt mirror_cc IN OUT S B
XA1 IN IN S B sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1
XA2 IN IN S B sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1
XB1 OUT IN S B sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1
XB2 OUT IN S B sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1
.ends
