* Poly resistors: extracted R of each cell against the kit model's R of the same drawn size
* Each cell and its reference chain of the model's own lines sit at 0.1 V with the body at 0 V,
* and R is the voltage over the current that returns through the 0 V source at N.
X1 p1 n1 0 res_0p51
X2 p2 n2 0 res_250k
X3 p3 n3 0 res_2meg
Vp1 p1 0 dc 0.1
Vn1 n1 0 dc 0
Vp2 p2 0 dc 0.1
Vn2 n2 0 dc 0
Vp3 p3 0 dc 0.1
Vn3 n3 0 dc 0

* reference for res_0p51, as res.resistor(0.51, 1) writes it
XRm1_1 q1 z1 0 sky130_fd_pr__res_xhigh_po_0p35 l=0.51
Vq1 q1 0 dc 0.1
Vz1 z1 0 dc 0

* reference for res_250k, as res.resistor(6.805, 5) writes it
XRm2_1 q2 rm2_1 0 sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XRm2_2 rm2_1 rm2_2 0 sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XRm2_3 rm2_2 rm2_3 0 sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XRm2_4 rm2_3 rm2_4 0 sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XRm2_5 rm2_4 z2 0 sky130_fd_pr__res_xhigh_po_0p35 l=6.805
Vq2 q2 0 dc 0.1
Vz2 z2 0 dc 0

* reference for res_2meg, as res.resistor(13.585, 20) writes it
XRm3_1 q3 rm3_1 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_2 rm3_1 rm3_2 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_3 rm3_2 rm3_3 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_4 rm3_3 rm3_4 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_5 rm3_4 rm3_5 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_6 rm3_5 rm3_6 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_7 rm3_6 rm3_7 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_8 rm3_7 rm3_8 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_9 rm3_8 rm3_9 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_10 rm3_9 rm3_10 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_11 rm3_10 rm3_11 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_12 rm3_11 rm3_12 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_13 rm3_12 rm3_13 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_14 rm3_13 rm3_14 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_15 rm3_14 rm3_15 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_16 rm3_15 rm3_16 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_17 rm3_16 rm3_17 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_18 rm3_17 rm3_18 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_19 rm3_18 rm3_19 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRm3_20 rm3_19 z3 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.585
Vq3 q3 0 dc 0.1
Vz3 z3 0 dc 0

.control
op
echo "cell extracted_ohm" > extracted.txt
echo "cell model_ohm" > model.txt
let r1 = 0.1/i(vn1)
let m1 = 0.1/i(vz1)
echo "res_0p51 $&r1" >> extracted.txt
echo "res_0p51 $&m1" >> model.txt
let r2 = 0.1/i(vn2)
let m2 = 0.1/i(vz2)
echo "res_250k $&r2" >> extracted.txt
echo "res_250k $&m2" >> model.txt
let r3 = 0.1/i(vn3)
let m3 = 0.1/i(vz3)
echo "res_2meg $&r3" >> extracted.txt
echo "res_2meg $&m3" >> model.txt
.endc
.end
