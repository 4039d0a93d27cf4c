* ladder, extracted by hand
.subckt ladder XO XI BOT
X0 XO__n1 BOT sky130_fd_pr__cap_mim_m3_1 l=0.85 w=0.85
X1 XO__n2 BOT sky130_fd_pr__cap_mim_m3_1 l=0.85 w=1.85
X2 XO__n3 BOT sky130_fd_pr__cap_mim_m3_1 l=0.85 w=1.85
X3 XO__n3 BOT sky130_fd_pr__cap_mim_m3_1 l=0.85 w=2.85
X4 XI BOT sky130_fd_pr__cap_mim_m3_1 l=14.3 w=14.3
R0 XO XO__n1 1
R1 XO__n1 XO__n2 1
R2 XO__n2 XO__n3 1
C0 XO__n3 XI 2e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ladder
