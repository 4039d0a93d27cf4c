* 1099.89 um2 of capm in 10 strips of 6.6 x 16.665 um, with an end dummy on each side
.subckt mim_split10 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.6 l=16.665
.ends
