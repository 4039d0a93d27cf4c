* 4 strips
.subckt split4 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
