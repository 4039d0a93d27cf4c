* 16 MHz Pierce oscillator: the core with its bias and amplitude loop, the load bank and the squaring buffer

* SQUARING BUFFER
* The first inverter is AC-coupled to XI and biased by 2 MOhm of poly resistor from its output to its
* input, so its output mean equals its input level and the stage holds its own duty cycle. Three equal
* inverters follow. The long nfet and short pfet put the trip point near half the supply.
.subckt buffer VDD VSS XI CLKOUT
XCB BI XI sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRS1 BO rs1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS2 rs1 rs2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS3 rs2 rs3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS4 rs3 rs4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS5 rs4 rs5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS6 rs5 rs6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS7 rs6 rs7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS8 rs7 rs8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS9 rs8 rs9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS10 rs9 rs10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS11 rs10 rs11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS12 rs11 rs12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS13 rs12 rs13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS14 rs13 rs14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS15 rs14 rs15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS16 rs15 rs16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS17 rs16 rs17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS18 rs17 rs18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS19 rs18 rs19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRS20 rs19 BI VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XN1 BO BI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XP1 BO BI VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1
XN2 B2 BO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XP2 B2 BO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1
XN3 B3 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XP3 B3 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1
XN4 CLKOUT B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XP4 CLKOUT B3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1
.ends

.subckt core VDDA VSS XI XO IREF

* PIERCE AMPLIFIER
XMN XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=440 l=0.25 nf=20
* 250 kOhm bias resistor from XO to XI
XRB1 XO rb1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XRB2 rb1 rb2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XRB3 rb2 rb3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XRB4 rb3 rb4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.805
XRB5 rb4 XI VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.805

* BIAS MIRROR
* P1 carries IREF out of the pin, and P2 is 22 copies of P1 into P2D. The cascode XPK, in its own
* well and with its gate on PG, holds P2D one VSG above PG, near the pin, which sits one follower VGS
* above PG, so P1 and P2 see about the same drain voltage.
XP1 IREF PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XPK XO PG P2D P2D sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=32
XP2_1 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_2 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_3 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_4 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_5 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_6 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_7 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_8 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_9 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_10 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_11 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_12 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_13 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_14 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_15 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_16 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_17 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_18 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_19 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_20 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_21 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1
XP2_22 P2D PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1

* IREF LEVEL SHIFT
* The follower XMF lifts the pin one VGS above the P1 gate, which leaves the pin its compliance at
* ss and -40 C. Its sink XMS copies twice the current of XP3, a twenty-fourth of P1, through XMB. PG can
* fall only as fast as XMS discharges the P1 and P2 gates, and with XMS equal to XMB the bias collapsed at
* code 0, -40 C and 1.62 V, where the amplitude loop takes most of IREF.
XMF VDDA IREF PG VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4
XP3 VB PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=3 nf=1
XMB VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
XMS PG VB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2

* START-UP
* The bias also holds a state with no current, in which PG follows VDDA up and the pin sits at 0 V. The
* inverter XSP and XSN reads the pin, and while it lies below the inverter's trip point XSW pulls PG down,
* so P1 turns on and lifts the pin. Once the pin runs (0.83 V or more) XSW is off and the inverter draws
* only leakage.
XSP SU IREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XSN SU IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
XSW PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1

* AMPLITUDE LOOP
* The detector XMD, in weak inversion and AC-coupled to XI, draws a mean current that rises with the
* swing. XPD copies it twice into the pin (XPC and XPC2), so P1 and P2 carry less. XMR and XMR2, each
* matched to XMD on the same gate voltage, sink twice the detector's rest current back out of the pin.
* XMD, XMR and XMR2 sit under equal cascodes with their gates on the pin, so all three see the same
* drain voltage. With XMR on the pin and XMD on DD, each sink ran 4 to 10% above the detector.
* XCC and XCD halve the swing onto the detector gate, and the 2 MOhm chain XRD biases it from VB.
* XCF, a pfet used as a capacitor on XPD's gate, passes only the mean of the detector's current pulses to
* XPC and XPC2. Without it the pulses reached the pin and tripped the start-up path.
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
XRD1 VB rd1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD2 rd1 rd2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD3 rd2 rd3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD4 rd3 rd4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD5 rd4 rd5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD6 rd5 rd6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD7 rd6 rd7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD8 rd7 rd8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD9 rd8 rd9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD10 rd9 rd10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD11 rd10 rd11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD12 rd11 rd12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD13 rd12 rd13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD14 rd13 rd14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD15 rd14 rd15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD16 rd15 rd16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD17 rd16 rd17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD18 rd17 rd18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD19 rd18 rd19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
XRD20 rd19 DG VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
.ends

.subckt xosc VDDA VSS XI XO IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD CLKOUT
Xcore VDDA VSS XI XO IREF core
Xbank XI XO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VSS bank
Xbuf VDD VSS XI CLKOUT buffer
.ends

* TWIN
* The transient benches run on the block's "c" extraction under this name. It holds the block's own instances,
* so that a net inside it has the same name in both.
.subckt xosc_tr VDDA VSS XI XO IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD CLKOUT
Xcore VDDA VSS XI XO IREF core
Xbank XI XO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VSS bank
Xbuf VDD VSS XI CLKOUT buffer
.ends
