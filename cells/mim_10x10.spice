* one 10 x 10 um cap_mim_m3_1, with a met4 strap over one via3 column
.subckt mim_10x10 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
