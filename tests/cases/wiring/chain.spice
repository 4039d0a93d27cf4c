* chain, extracted by hand
.subckt chain XI BOT
X0 XI__t2 BOT sky130_fd_pr__cap_mim_m3_1
+ l=14.3 w=14.3
R0 XI XI__t0 0.5
R1 XI__t0 XI__t1 2
R2 XI__t0 XI__t1 2
R3 XI__t1 XI__t2 1.5
C0 XI__t1 BOT 1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends chain
