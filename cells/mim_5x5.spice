* one 5 x 5 um cap_mim_m3_1, the least square unit that mim_array accepts, with an end dummy on each side
.subckt mim_5x5 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
