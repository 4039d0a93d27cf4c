* 3 x 3 units of 14.3 x 14.3 um in parallel, in a ring of 16 dummies with both plates on VSS
.subckt mim_3x3 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
.ends
