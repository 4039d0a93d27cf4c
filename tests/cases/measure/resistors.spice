* Stand-ins of the resistor test cells for the res bench: the schematic chain with an ideal
* resistor in series, 0.5% of the typical value of res_0p51 and 1.5% of res_2meg, none on res_250k
.subckt res_0p51 P N B
Rextra P Pin 17.7
XR1_1 Pin N B sky130_fd_pr__res_xhigh_po_0p35 l=0.51
.ends
.subckt res_250k P N B
XR1_1 P r1_1 B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XR1_2 r1_1 r1_2 B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XR1_3 r1_2 r1_3 B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XR1_4 r1_3 r1_4 B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XR1_5 r1_4 N B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
.ends
.subckt res_2meg P N B
Rextra P Pin 29996.8
XR1_1 Pin r1_1 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_2 r1_1 r1_2 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_3 r1_2 r1_3 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_4 r1_3 r1_4 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_5 r1_4 r1_5 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_6 r1_5 r1_6 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_7 r1_6 r1_7 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_8 r1_7 r1_8 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_9 r1_8 r1_9 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_10 r1_9 r1_10 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_11 r1_10 r1_11 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_12 r1_11 r1_12 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_13 r1_12 r1_13 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_14 r1_13 r1_14 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_15 r1_14 r1_15 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_16 r1_15 r1_16 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_17 r1_16 r1_17 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_18 r1_17 r1_18 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_19 r1_18 r1_19 B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XR1_20 r1_19 N B sky130_fd_pr__res_xhigh_po_0p35 l=13.585
.ends
