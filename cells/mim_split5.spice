* 1099.89 um2 of capm in 5 strips of 6.6 x 33.33 um, with an end dummy on each side
.subckt mim_split5 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=33.33
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=33.33
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=33.33
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=33.33
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=33.33
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.6 l=33.33
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.6 l=33.33
.ends
