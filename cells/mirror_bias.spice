* oscillator bias mirror, pfet 1:22 in common centroid: P1 of 16/2 um in 4 fingers and P2 of 22 copies of P1; the 26 dummies are shorted and left out
.subckt mirror_bias IN OUT S B
XP1 IN IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_1 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_2 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_3 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_4 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_5 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_6 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_7 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_8 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_9 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_10 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_11 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_12 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_13 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_14 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_15 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_16 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_17 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_18 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_19 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_20 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_21 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
XP2_22 OUT IN S B sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4
.ends
