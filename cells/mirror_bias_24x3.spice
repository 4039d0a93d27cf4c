* oscillator bias mirror, pfet 1:22 in common centroid with the P1 of the size study: 24/3 um in 6 fingers, and P2 of 22 copies of P1; the 26 dummies are shorted and left out
.subckt mirror_bias_24x3 IN OUT S B
XP1 IN IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_1 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_2 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_3 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_4 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_5 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_6 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_7 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_8 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_9 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_10 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_11 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_12 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_13 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_14 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_15 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_16 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_17 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_18 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_19 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_20 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_21 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
XP2_22 OUT IN S B sky130_fd_pr__pfet_01v8 w=24 l=3 nf=6
.ends
