* poly resistor test structure, one segment of 0.51 um, in a p-tap ring
.subckt res_0p51 P N B
XR1_1 P N B sky130_fd_pr__res_xhigh_po_0p35 l=0.51
.ends
