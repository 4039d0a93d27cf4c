* one 5 x 30 um cap_mim_m3_1 strip of the least width, with its strap along the 30 um and an end dummy on each side
.subckt mim_5x30 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=30
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=30
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=30
.ends
