* block split into core, buffer and xosc, with the amplitude loop as the last section of the core
.subckt core VDDA VSS XI XO IREF
* PIERCE AMPLIFIER
XMN XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16

* AMPLITUDE LOOP
* the loop
XMD DS DG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
XMR RK VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
XMR2 RK2 VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
XMDK DD IREF DS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMRK IREF IREF RK VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMRK2 IREF IREF RK2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XPD DD DD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1
XPC IREF DD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1
XPC2 IREF DD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1
XCF VDDA DD VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=16 nf=1
XCC DG XI sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCD DG VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRD1 VB DG VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
.ends

* SQUARING BUFFER
* the buffer has nets of the same names as the loop's, local to it
.subckt buffer VDD VSS XI CLKOUT
XCB DG XI sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XN1 CLKOUT DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XP1 CLKOUT DG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1
.ends

.subckt xosc VDDA VSS XI XO IREF VDD CLKOUT
Xcore VDDA VSS XI XO IREF core
Xbank XI XO VDDA VSS bank
Xbuf VDD VSS XI CLKOUT buffer
.ends
