* one 10 x 10 um plate and one dummy
.subckt unit_a TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
