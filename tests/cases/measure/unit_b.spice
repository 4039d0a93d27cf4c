* one 10 x 10 um plate
.subckt unit_b TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
