# Oscillator core

The core is a Pierce amplifier on one nfet_01v8 with its gate on XI and its drain on XO, fed by a 1:22 pfet mirror from the IREF pin and loaded on both nodes by the trimmed bank. `cells/xosc.spice` is its schematic, written by hand. The block has no layout yet, so `signoff run signoff/xosc.toml` holds its rows to that schematic. The buffer and CLKOUT are not part of it yet.

## Circuit

- The Pierce nfet XMN is biased by 250 kOhm of poly resistor from XO to XI, so XI and XO sit at one VGS at DC.
- IREF flows out of the pin through P1, and P2 is 22 copies of P1 into XO, so XMN carries 22 times IREF.
- P1 is not diode-connected. The follower XMF, with its gate on the pin, drives the P1 and P2 gates (PG), so the pin sits one VGS above the diode level and keeps its compliance at ss, -40 C and 1.62 V. XMF's sink XMS copies XP3, a small pfet on PG, through the diode XMB, so every bias current scales with IREF.
- The amplitude loop limits the swing. The detector XMD sits in weak inversion on the gate voltage VB of XMB, and XCC and XCD couple about a third of the XI swing onto its gate. Its mean current rises with the swing, and XPD and XPC copy it into the pin, so P1 and P2 carry less. XMR, equal to XMD on VB, sinks the detector's rest current back out of the pin, so at rest P1 carries IREF.
- The bank (cell `bank`) holds C1 on XI and C2 on XO, trimmed by TRIM4 to TRIM0.

| Device | Kind | Size | Role |
|---|---|---|---|
| XMN | nfet_01v8 | 80/0.15 um, 16 fingers | Pierce amplifier |
| XRB1 to XRB5 | res_xhigh_po_0p35 | 5 x 6.805 um, 250 kOhm | bias from XO to XI |
| XP1 | pfet_01v8 | 24/3 um, 6 fingers | mirror reference |
| XP2_1 to XP2_22 | pfet_01v8 | 22 copies of XP1 | mirror output into XO |
| XMF | nfet_01v8 | 80/1 um, 16 fingers | IREF level shift |
| XP3 | pfet_01v8 | 1/3 um | bias of the shift and the detector |
| XMB, XMS | nfet_01v8 | 8/1 um | diode on VB, sink of XMF |
| XMD, XMR | nfet_01v8 | 4/1 um | detector, rest-current sink |
| XPD, XPC | pfet_01v8 | 2/2 um | copy of the detector current |
| XCC, XCD | cap_mim_m3_1 | 10 x 10 um, 14 x 14 um | coupling and divider to the detector gate |
| XRD1 to XRD20 | res_xhigh_po_0p35 | 20 x 13.585 um, 2 MOhm | DC bias of the detector gate |

## Operating point

From .op runs of the schematic on 2026-12-23 at 10 uA, not committed, under the header and .spiceinit that signoff writes:

| Corner | XO, XI | IREF pin | PG | XMN current | gm of XMN | gm/ID | Detector rest | VDDA current |
|---|---|---|---|---|---|---|---|---|
| tt | 0.685 V | 1.164 V | 0.598 V | 221.8 uA | 3.99 mS | 18.0 | 0.35 uA | 233.9 uA |
| ss | 0.668 V | 1.005 V | 0.538 V | 221.3 uA | 3.22 mS | 14.6 | 0.30 uA | 233.2 uA |
| ff | 0.665 V | 1.343 V | 0.703 V | 222.5 uA | 5.12 mS | 23.0 | 0.39 uA | 234.8 uA |

XMN carries 22 times what P1 carries and 0.5 to 0.7% more. That is P2 above its ratio, because P1's drain sits at the pin, 0.5 to 0.7 V above XO.

## Rows on the schematic

In `signoff run signoff/xosc.toml` on 2026-12-23 every row that a schematic can answer was met on it. The rows stay open in `signoff/pending` until the block is laid out and extracted.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| rneg | at least 300 Ohm | 342.65 Ohm | ff, 10.5 uA, code 0 |
| core_current | at most 250 uA | 246.49 uA | ff, 10.5 uA |
| iref_headroom | at least 0.45 V | 0.999 V | ss, 10.5 uA |
| iref_headroom_cold | at least 0.45 V | 0.910 V | tt, -40 C, 1.62 V, 10.5 uA |
| mirror_3sigma | within 3% | -0.93 to 2.19% | tt, 40 samples |

At ss the least Rneg was 353.63 Ohm at 9.5 uA, at code 31.

Rneg against the code at ss is drawn by `make build/doc/rneg_ss.png` (part of `make`). It is highest near code 4 and falls to its least at code 31, where the load is largest.

The crossings that the specification's ranges allow were run once outside CI with `signoff sim signoff/xosc.toml rneg supply --schematic --corner tt,ss,ff,sf,fs --at temp=-40,125 --at vdd=1.62,1.98` on 2026-12-23, each process at both temperatures and both supplies and both IREF values (40 cases). The least Rneg was 342.65 Ohm (ff, -40 C, 1.98 V, 10.5 uA), the largest VDDA current 246.93 uA (fs, 125 C, 1.98 V, 10.5 uA) and the lowest pin 0.834 V (sf, -40 C, 1.62 V, 10.5 uA). The passives stayed on each corner's own res and cap corner, so the crossing of passives against transistors was not run.

## Negative resistance

The rneg bench drives 1 A of ac current into XI and out of XO with C0 of 3 pF across them, and takes -Re(V(XI) - V(XO)) at every code. The plan's lossless formula, Rneg = gm C1 C2 / (w² (C1 C2 + C0 (C1 + C2))²), drops a term. Written with R = gm / (w² C1 C2) and Cs the series load, the network gives Rneg = R / ((1 + C0 / Cs)² + (w C0 R)²), and the second term is 2% of the first at 2.5 mS and 20 pF a side. `tests/test_rneg.py` runs the bench's deck on an ideal network of 1 mS and 20 pF a side, where the formula gives 146.37 Ohm, and holds the bench to it within 1% and to the full expression within 0.1%.

## Amplitude loop at rest

`make loop-cost` runs the rneg bench at ss on the block and on a variant whose AMPLITUDE LOOP section (XMD, XMR, XPD, XPC, XCC, XCD and XRD) is removed. In the run of 2026-12-23 the loop cost 0.50% of Rneg at both IREF values (353.63 against 355.39 Ohm at 9.5 uA, 384.64 against 386.57 Ohm at 10.5 uA), against the budget of 2%. A transient probe at tt on the low-Q crystal at code 31, 30 us long and not committed, ran on the schematic with a follower of 20/1 um, before it was widened to 80/1 um. It settled by 9 us with XI between -0.015 and 1.02 V and VDDA current at 184 uA, so the loop limits the swing. The swing rows wait for the duty bench.

## Mirror Monte Carlo

The mirror bench reads P1 and the 22 P2 copies in the block at 10 uA. `make mc` runs it with 300 samples at tt, ss and ff. In the run of 2026-12-23:

| Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| tt | 0.574% | 0.718% | -1.58% | 2.73% |
| ss | 0.480% | 0.608% | -1.34% | 2.30% |
| ff | 0.744% | 0.837% | -1.77% | 3.25% |

The mean is P2's systematic excess from the drain voltages. At ff it adds to a sigma above that of 40 samples, and mean + 3 sigma exceeds the row's 3%. The row in CI takes 40 samples and meets it. A wider follower (80/1 um in place of 20/1 um) lowered the pin by 45 to 60 mV and the systematic excess at ff from 0.77% to 0.70% in .op runs, not committed, and is kept. The miss at ff stays listed in `signoff/pending`.

## Sizing of the Pierce nfet

`make gmid` writes gm/ID, ID/W, gds/ID and Cgg/W tables of nfet_01v8 at L = 0.15, 0.25, 0.5 and 1 um at tt, ss and ff into `build/gmid/`, proposes W for each L at the ss current of 209 uA, and runs the rneg bench at ss on the block with that W and with W/3. Its proposal is the W at which gm/ID reaches 90% of its weak-inversion value. In the run of 2026-12-23:

| L | W, fingers | gm/ID at ss | Rneg at ss | W/3 | Rneg at ss, W/3 |
|---|---|---|---|---|---|
| 0.15 um | 784 um, 160 | 16.67 | 376.85 Ohm | 261.29 um | 374.91 Ohm |
| 0.25 um | 1476 um, 300 | 17.85 | 395.66 Ohm | 492.03 um | 415.64 Ohm |
| 0.5 um | 3892 um, 800 | 18.31 | 319.94 Ohm | 1297.4 um | 391.57 Ohm |
| 1 um | 7603 um, 7603 | 18.56 | 204.52 Ohm | 2535 um | 307.75 Ohm |

The script picks 1476/0.25 um. At every length the third gave Rneg as high as the proposal or higher, so the 90% rule lands past the optimum, where the device's own capacitance costs more than its gm gains. The schematic still holds the first size of 80/0.15 um in 16 fingers (353.63 Ohm at ss), and the resize waits for a better proposal rule. This stands in pending row unbuilt:netlist:core. With any of the table's sizes the planted cut to a third would escape the row.

## Planted fault

`tests/faults/pierce_w_third.patch` cuts each of the 16 fingers of XMN to a third, 26.64 um in all. In `signoff run signoff/xosc.toml` on 2026-12-23 the row rneg caught it with 290.43 Ohm at ss and 9.5 uA, against 353.63 Ohm of the design. The margin depends on the fingers. The same cut drawn as 6 fingers of 4.445 um gave 308.63 Ohm in a run of the gm/ID script and would escape.

## Crystal

`tests/cases/crystal/xtal16.spice` states the crystal as a motional branch, taken from the 3.2 x 2.5 mm SMD class of 16 MHz fundamental parts: ESR 60 Ohm, C0 3 pF and Cm 5 fF (the class spans 3 to 7 fF), with Lm of 19.79 mH for series resonance at 16 MHz. The low-Q copy divides Lm and multiplies Cm by 100. `isoplate/crystal.py` reads the file, and `tests/test_crystal.py` checks the resonance, the Q of 33,157 and 332, and refuses a missing or garbled value.
