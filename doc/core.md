# Oscillator core

The core is a Pierce amplifier on one nfet_01v8 with its gate on XI and its drain on XO, fed by a 1:22 pfet mirror from the IREF pin and loaded on both nodes by the trimmed bank. `cells/xosc.spice` is its schematic, written by hand. The block has no layout yet, so `signoff run signoff/xosc.toml` holds its rows to that schematic. The buffer and CLKOUT are not part of it yet.

## Circuit

- The Pierce nfet XMN is biased by 250 kOhm of poly resistor from XO to XI, so XI and XO sit at one VGS at DC.
- IREF flows out of the pin through P1, and P2 is 22 copies of P1, so XMN carries 22 times IREF.
- P1 is not diode-connected. The follower XMF, with its gate on the pin, drives the P1 and P2 gates (PG), so the pin sits one VGS above the diode level and keeps its compliance at ss, -40 C and 1.62 V. XMF's sink XMS copies XP3, a small pfet on PG, through the diode XMB, so every bias current scales with IREF.
- P2 feeds XO through the cascode XPK, whose gate is on PG and whose well is its own source. It holds P2's drain (P2D) one VSG above PG, within 0.1 V of the pin, so P1 and P2 see the same drain voltage. The follower alone cannot bring P1's drain down to XO, because the pin sits a whole nfet VGS above PG.
- The amplitude loop limits the swing. The detector XMD sits in weak inversion on the gate voltage VB of XMB, and XCC and XCD couple about a third of the XI swing onto its gate. Its mean current rises with the swing, and XPD and XPC copy it into the pin, so P1 and P2 carry less. XMR, equal to XMD on VB, sinks the detector's rest current back out of the pin, so at rest P1 carries IREF.
- The bank (cell `bank`) holds C1 on XI and C2 on XO, trimmed by TRIM4 to TRIM0.

| Device | Kind | Size | Role |
|---|---|---|---|
| XMN | nfet_01v8 | 440/0.25 um, 88 fingers | Pierce amplifier |
| XRB1 to XRB5 | res_xhigh_po_0p35 | 5 x 6.805 um, 250 kOhm | bias from XO to XI |
| XP1 | pfet_01v8 | 24/3 um, 6 fingers | mirror reference |
| XP2_1 to XP2_22 | pfet_01v8 | 22 copies of XP1 | mirror output |
| XPK | pfet_01v8 | 800/0.15 um, 160 fingers, own well | cascode of P2 into XO |
| XMF | nfet_01v8 | 80/1 um, 16 fingers | IREF level shift |
| XP3 | pfet_01v8 | 1/3 um | bias of the shift and the detector |
| XMB, XMS | nfet_01v8 | 8/1 um | diode on VB, sink of XMF |
| XMD, XMR | nfet_01v8 | 4/1 um | detector, rest-current sink |
| XPD, XPC | pfet_01v8 | 2/2 um | copy of the detector current |
| XCC, XCD | cap_mim_m3_1 | 10 x 10 um, 14 x 14 um | coupling and divider to the detector gate |
| XRD1 to XRD20 | res_xhigh_po_0p35 | 20 x 13.585 um, 2 MOhm | DC bias of the detector gate |

## Operating point

From `make core-op` on 2026-12-23, which runs `benches/core_op.sp` on the schematic at 10 uA under signoff's own set-up:

| Corner | XO, XI | IREF pin | PG | P2D | XMN current | gm of XMN | gm/ID | Detector rest | VDDA current |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.629 V | 1.164 V | 0.598 V | 1.251 V | 220.2 uA | 4.84 mS | 22.0 | 0.345 uA | 232.3 uA |
| ss | 0.572 V | 1.005 V | 0.538 V | 1.027 V | 220.2 uA | 3.79 mS | 17.2 | 0.303 uA | 232.1 uA |
| ff | 0.668 V | 1.343 V | 0.703 V | 1.432 V | 220.6 uA | 5.82 mS | 26.4 | 0.389 uA | 232.9 uA |

XMN carries 22 times IREF within 0.3%, as a hand calculation of the ratio expects. The gm/ID of 17.2 at ss agrees with the lookup table of `make gmid` (17.22 at 209 uA). Without the cascode, P2's drain sat at XO, 0.4 to 0.7 V below the pin, and XMN carried 0.5 to 1.1% more than 22 times IREF.

## Rows on the schematic

In `signoff run signoff/xosc.toml` on 2026-12-23 every row that a schematic can answer was met on it. The rows stay open in `signoff/pending` until the block is laid out and extracted.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| rneg | at least 300 Ohm | 394.42 Ohm | ff, 10.5 uA |
| core_current | at most 250 uA | 244.51 uA | fs, 10.5 uA |
| iref_headroom | at least 0.45 V | 0.999 V | ss, 10.5 uA |
| iref_headroom_cold | at least 0.45 V | 0.910 V | tt, -40 C, 1.62 V, 10.5 uA |
| mirror_3sigma | within 3% | -1.59 to 1.44% | tt, 40 samples |

At ss the least Rneg was 412.05 Ohm at 9.5 uA, at code 31.

Rneg against the code at ss is drawn by `make build/doc/rneg_ss.png` (part of `make`). It is highest near code 5 and falls to its least at code 31, where the load is largest.

The crossings that the specification's ranges allow were run once outside CI with `make crossings` on 2026-12-23. It runs the rneg, supply and mirror benches on the schematic at the five processes, each with its own passive corner and with the other ones (res and cap both low or both high, as `signoff/studies.toml` lists them), at -40 and 125 C and at 1.62 and 1.98 V. That is 52 cases, each at both IREF values for rneg and supply, and with 40 mismatch samples for the mirror. Every row held:

| Row | Worst | Where |
|---|---|---|
| rneg | 393.81 Ohm | ff, -40 C, 1.62 V, 10.5 uA |
| core_current | 245.52 uA | fs, 125 C, 1.98 V, 10.5 uA |
| iref_headroom | 0.834 V | sf, -40 C, 1.62 V, 10.5 uA |
| mirror_3sigma | -2.32% and 1.89% | sf, -40 C, 1.62 V, and fs, 125 C, 1.98 V |

## Negative resistance

The rneg bench drives 1 A of ac current into XI and out of XO with C0 of 3 pF across them, and takes -Re(V(XI) - V(XO)) at every code. The plan's lossless formula, Rneg = gm C1 C2 / (w² (C1 C2 + C0 (C1 + C2))²), drops a term. Written with R = gm / (w² C1 C2) and Cs the series load, the network gives Rneg = R / ((1 + C0 / Cs)² + (w C0 R)²), and the second term is 2% of the first at 2.5 mS and 20 pF a side. `tests/test_rneg.py` runs the bench's deck on an ideal network of 1 mS and 20 pF a side, where the formula gives 146.37 Ohm, and holds the bench to it within 1% and to the full expression within 0.1%.

## Amplitude loop at rest

`make loop-cost` runs the rneg bench at ss on the block and on a variant whose AMPLITUDE LOOP section (XMD, XMR, XPD, XPC, XCC, XCD and XRD) is removed. In the run of 2026-12-23 the loop cost 0.44% of Rneg at both IREF values (412.05 against 413.88 Ohm at 9.5 uA, 449.78 against 451.78 Ohm at 10.5 uA), against the budget of 2%. A transient probe at tt on the low-Q crystal at code 31, 30 us long and not committed, ran on an earlier schematic (a 80/0.15 um Pierce nfet, a follower of 20/1 um and no cascode). It settled by 9 us with XI between -0.015 and 1.02 V and VDDA current at 184 uA, so the loop limits the swing. The swing rows wait for the duty bench.

## Mirror Monte Carlo

The mirror bench reads P1 and the 22 P2 copies in the block at 10 uA. `make mc` runs it with 300 samples at tt, ss and ff. In the run of 2026-12-23:

| Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| tt | -0.13% | 0.72% | -2.28% | 2.02% |
| ss | -0.02% | 0.61% | -1.84% | 1.80% |
| ff | -0.12% | 0.83% | -2.62% | 2.38% |

Before the cascode, P2's drain sat at XO, and the mean was 0.48 to 0.74% with either Pierce size tried (80/0.15 and 440/0.25 um). With a sigma of 0.84% at ff, mean + 3 sigma reached 3.25% and missed the row's 3% (make mc on 2026-12-23, both sizes). A wider follower (80/1 um in place of 20/1 um) took only 0.07 points off that mean. The cascode was then sized in probe runs, not committed. In an .op run, 200/0.5 um in the n-well of VDDA left P2 in triode, with XMN at 181 uA at tt. With 300 samples at ff, 800/0.25 um in its own well overshot to a mean of -0.87% (-3.35% at mean - 3 sigma) and 1600/0.25 um to -0.79%. 800/0.15 um in its own well centres the mean within 0.13 points at tt, ss and ff.

## Sizing of the Pierce nfet

`make gmid` writes gm/ID, ID/W, gds/ID and Cgg/W tables of nfet_01v8 at L = 0.15, 0.25, 0.5 and 1 um at tt, ss and ff into `build/gmid/`. For each L it runs the rneg bench at ss on the block over a ladder of widths in fingers of 5 um, a quarter octave apart. The ladder runs from the width at which the ss table's gm/ID has fallen to 90% of its weak-inversion value down to a 32nd of it. The proposal is the width of the largest Rneg on the ladder, and it must lie inside the ladder. Every width tried is written to `build/gmid/ladder.csv`. The script then runs the proposal with every finger cut to a third. In the run of 2026-12-23, on the schematic with the cascode:

| L | W, fingers | gm/ID at 209 uA, ss | Rneg at ss | W/3 | Rneg at ss, W/3 |
|---|---|---|---|---|---|
| 0.15 um | 465 um, 93 | 16.29 | 373.04 Ohm | 154.845 um | 368.67 Ohm |
| 0.25 um | 440 um, 88 | 17.22 | 412.05 Ohm | 146.52 um | 393.02 Ohm |
| 0.5 um | 580 um, 116 | 17.07 | 404.10 Ohm | 193.14 um | 374.28 Ohm |
| 1 um | 565 um, 113 | 16.35 | 374.56 Ohm | 188.145 um | 328.41 Ohm |

The block uses 440/0.25 um in 88 fingers, the largest Rneg at ss. The optimum is flat. At L = 0.25 um every width from 310 to 620 um lies within 0.5% of it, because past that range the gate capacitance on XI costs more than the gm gains. The first proposal rule of the script took the 90% point itself. It picked 1476/0.25 um at 395.66 Ohm, and the third of each of its proposals did as well or better, so the ladder replaced it.

## Planted fault

`tests/faults/pierce_w_third.patch` cuts each of the 88 fingers of XMN to a third, 146.52 um in all. The row rneg does not catch it. In `signoff run signoff/xosc.toml` on 2026-12-23 the faulted block gave 393.02 Ohm at ss and 9.5 uA, above the 300 Ohm limit, against 412.05 Ohm of the design. At this size the nfet is in moderate inversion (gm/ID of 17.2 at ss), and a third of the width loses little gm at the same current, as the plan expects of the cut. The nfet is not resized to catch the fault, so the fault stands in `signoff/pending` as xosc:faults:pierce_w_third with both figures. The first schematic's 80/0.15 um nfet in 16 fingers caught the same cut with 290.43 Ohm.

## Crystal

`tests/cases/crystal/xtal16.spice` states the crystal as a motional branch, taken from the 3.2 x 2.5 mm SMD class of 16 MHz fundamental parts: ESR 60 Ohm, C0 3 pF and Cm 5 fF (the class spans 3 to 7 fF), with Lm of 19.79 mH for series resonance at 16 MHz. The low-Q copy divides Lm and multiplies Cm by 100. `isoplate/crystal.py` reads the file, and `tests/test_crystal.py` checks the resonance, the Q of 33,157 and 332, and refuses a missing or garbled value.
