* block, extracted by hand in the form of signoff's
.subckt block XI XO VSS TRIM0
X0 XO__label1xt0 XI__label0xt0 VSS__label2xt0 VSS__label2xt1 sky130_fd_pr__nfet_01v8 w=22 l=0.25
X1 VSS__label2xt2 XI__label0xt1 XO__label1xt1 VSS__label2xt3 sky130_fd_pr__nfet_01v8 w=22 l=0.25
X2 XI__label0xt2 B0 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
X3 XO__label1xt2 B1 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
X4 B0 TRIM0__label3xt0 VSS__label2xt4 VSS__label2xt6 sky130_fd_pr__nfet_01v8 w=2.7 l=0.15
X5 VSS__label2xt5 TRIM0__label3xt1 B1 VSS__label2xt7 sky130_fd_pr__nfet_01v8 w=2.7 l=0.15
Rw0 XI XI__label0xt2 1
Rw1 XI XI__label0xn5 0.5
Rw2 XI__label0xn5 XI__label0xt0 2
Rw3 XI__label0xn5 XI__label0xt1 2
Rw4 XO XO__label1xt2 1.2
Rw5 XO XO__label1xn5 0.4
Rw6 XO__label1xn5 XO__label1xt0 1
Rw7 XO__label1xn5 XO__label1xt1 1
Rw8 VSS__label2xt0 VSS__label2xn0 1
Rw9 VSS__label2xt2 VSS__label2xn0 1
Rw10 VSS__label2xn0 VSS__label2xt4 2
Rw11 VSS__label2xn0 VSS__label2xt5 2.5
Rw12 VSS VSS__label2xn0 0.3
Rw13 TRIM0 TRIM0__label3xt0 40
Rw14 TRIM0 TRIM0__label3xt1 40
Cw0 XI XO 1f
Rfloat0 untied_substrate 0 1e15
.ends block
