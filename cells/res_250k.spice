* poly resistor test structure, five segments of 6.805 um in series, in a p-tap ring
.subckt res_250k P N B
XR1_1 P r1_1 B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XR1_2 r1_1 r1_2 B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XR1_3 r1_2 r1_3 B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XR1_4 r1_3 r1_4 B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XR1_5 r1_4 N B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
.ends
