* 1099.89 um2 of capm in 15 strips of 6.6 x 11.11 um, with an end dummy on each side
.subckt mim_split15 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC12 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC13 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC14 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XC15 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.6 l=11.11
.ends
