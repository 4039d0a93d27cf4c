* Stand-in of the oscillator core for the rneg bench: a lossless Pierce network of an ideal
* transconductance of 1 mS from XI to XO, 20 pF from each node to ground, and 1 TOhm to ground on
* each node for the operating point. The IREF pin returns its current through 100 kOhm from VDDA, and
* CLKOUT is held at VSS through 1 TOhm.
.subckt xosc VDDA VSS XI XO IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD CLKOUT
Gm XO VSS XI VSS 1m
C1 XI VSS 20p
C2 XO VSS 20p
Rxi XI VSS 1e12
Rxo XO VSS 1e12
Rref VDDA IREF 100k
Rclk CLKOUT VSS 1e12
.ends
