* tiny, a small rc netlist in the form of signoff's
.subckt tiny A G VSS NW
X0 A__label0xt1 G__label1xt0 VSS__label2xt0 VSS__label2xt1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VSS__label2xt2 VSS__label2xt3 VSS__label2xt2 VSS__label2xt4 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 A A__label0xn1 0.5
Rw1 A__label0xn1 A__label0xt1 2
Rw2 A__label0xn1 A__label0xn9 1
Rw3 VSS VSS__label2xn0 0.1
Rw4 VSS__label2xn0 VSS__label2xn1 20k
Rw5 VSS__label2xn1 VSS__label2xn2 50k
Rw6 VSS__label2xn1 VSS__label2xt1 3k
Rw7 VSS__label2xn2 VSS__label2xt4 12k
Rw8 VSS__label2xn0 VSS__label2xt0 5
Rw9 VSS__label2xn0 VSS__label2xt3 10001
Rw10 VSS__label2xn0 VSS__label2xt2 10k
Rw11 G G__label1xn0 100
Rw12 G__label1xn0 G__label1xt0 50
Rw13 NW NW__label3xn0 950
Cw0 A__label0xn1 VSS 1f
Rfloat0 untied_substrate 0 1e15
.ends tiny
