# Oscillator core

The core is a Pierce amplifier on one nfet_01v8 with its gate on XI and its drain on XO, fed by a 1:22 pfet mirror from the IREF pin and loaded on both nodes by the trimmed bank. A squaring buffer on its own supply VDD taps XI and drives CLKOUT. `cells/xosc.spice` is the schematic of the block, written by hand. The block has no layout yet, so `signoff run signoff/xosc.toml` holds its rows to that schematic.

## Circuit

- The Pierce nfet XMN is biased by 250 kOhm of poly resistor from XO to XI, so XI and XO sit at one VGS at DC.
- IREF flows out of the pin through P1, and P2 is 22 copies of P1, so XMN carries 22 times IREF.
- P1 is not diode-connected. The follower XMF, with its gate on the pin, drives the P1 and P2 gates (PG), so the pin sits one VGS above the diode level and keeps its compliance at ss, -40 C and 1.62 V. XMF's sink XMS copies XP3, a small pfet on PG, through the diode XMB, so every bias current scales with IREF.
- P2 feeds XO through the cascode XPK, whose gate is on PG and whose well is its own source. It holds P2's drain (P2D) one VSG above PG, within 0.1 V of the pin, so P1 and P2 see the same drain voltage. The follower alone cannot bring P1's drain down to XO, because the pin sits a whole nfet VGS above PG.
- The amplitude loop limits the swing. The detector XMD sits in weak inversion on the gate voltage VB of XMB, and XCC and XCD couple half of the XI swing onto its gate. Its mean current rises with the swing, and XPD copies it twice into the pin (XPC and XPC2), so P1 and P2 carry less. XMR and XMR2, each equal to XMD on VB, sink twice the detector's rest current back out of the pin, so at rest P1 carries IREF.
- The bank (cell `bank`) holds C1 on XI and C2 on XO, trimmed by TRIM4 to TRIM0.
- The buffer (subcircuit `buffer`) couples XI through XCB onto the first of four equal inverters, which 2 MOhm of poly resistor biases from its output to its input. No mean current flows in that resistor, so the first stage's output mean equals its input level and the stage holds its own duty cycle. Each inverter has a long nfet and a short pfet, which put the trip point near half the supply. The buffer taps XI, because XO carries more second harmonic.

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
| XPD, XPC, XPC2 | pfet_01v8 | 2/2 um | copy of the detector current, twice |
| XMR2 | nfet_01v8 | 4/1 um | second rest-current sink |
| XCC, XCD | cap_mim_m3_1 | 14 x 14 um each | coupling and divider to the detector gate |
| XRD1 to XRD20 | res_xhigh_po_0p35 | 20 x 13.585 um, 2 MOhm | DC bias of the detector gate |
| XCB (buffer) | cap_mim_m3_1 | 10 x 10 um, bottom plate on XI | coupling of the buffer |
| XRS1 to XRS20 (buffer) | res_xhigh_po_0p35 | 20 x 13.585 um, 2 MOhm | self-bias of the first inverter |
| XN1 to XN4, XP1 to XP4 (buffer) | nfet_01v8, pfet_01v8 | 0.42/2 um, 8/0.35 um | four equal inverters to CLKOUT |

## Operating point

From `make core-op` on 2026-12-24, which runs `benches/core_op.sp` on the schematic at 10 uA under signoff's own set-up:

| Corner | XO, XI | IREF pin | PG | P2D | XMN current | gm of XMN | gm/ID | Detector rest | VDDA current |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.630 V | 1.164 V | 0.598 V | 1.251 V | 220.8 uA | 4.85 mS | 22.0 | 0.346 uA | 233.3 uA |
| ss | 0.572 V | 1.005 V | 0.538 V | 1.027 V | 220.5 uA | 3.79 mS | 17.2 | 0.303 uA | 232.7 uA |
| ff | 0.668 V | 1.343 V | 0.702 V | 1.432 V | 221.5 uA | 5.85 mS | 26.4 | 0.390 uA | 234.3 uA |

XMN carries 22 times IREF within 0.7%, as a hand calculation of the ratio expects. The gm/ID of 17.2 at ss agrees with the lookup table of `make gmid` (17.22 at 209 uA). Without the cascode, P2's drain sat at XO, 0.4 to 0.7 V below the pin, and XMN carried 0.5 to 1.1% more than 22 times IREF.

## Rows on the schematic

In `signoff run signoff/xosc.toml` on 2026-12-24 every row that a schematic can answer was met on it, and only the stretch goal of start-up was missed. The rows stay open in `signoff/pending` until the block is laid out and extracted.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| rneg | at least 300 Ohm | 388.48 Ohm | ff, 10.5 uA |
| core_current | at most 250 uA | 245.87 uA | ff, 10.5 uA |
| iref_headroom | at least 0.45 V | 0.999 V | ss, 10.5 uA |
| iref_headroom_cold | at least 0.45 V | 0.910 V | tt, -40 C, 1.62 V, 10.5 uA |
| mirror_3sigma | within 3% | -1.59 to 1.44% | tt, 40 samples |
| duty | 45 to 55% | 48.17 and 52.28% | ss, code 0, and ff, code 31 |
| swing_dg | at most 1.8 V | 1.325 V | ss, code 0 |
| node_floor | at least -0.3 V | -0.200 V on XI | ss, code 0 |
| drive_level | at most 100 uW | 40.17 uW | ss, code 31 |
| startup (stretch) | at most 10 us | 12.76 us, missed | ss |

At ss the least Rneg was 411.11 Ohm at 9.5 uA, at code 31.

Rneg against the code at ss is drawn by `make build/doc/rneg_ss.png` (part of `make`). It is highest near code 5 and falls to its least at code 31, where the load is largest.

The crossings that the specification's ranges allow were run once outside CI with `make crossings` on 2026-12-24. It runs the rneg, supply and mirror benches on the schematic at the five processes, each with its own passive corner and with the other ones (res and cap both low or both high, as `signoff/studies.toml` lists them), at -40 and 125 C and at 1.62 and 1.98 V. That is 52 cases, each at both IREF values for rneg and supply, and with 40 mismatch samples for the mirror. Every row held:

| Row | Worst | Where |
|---|---|---|
| rneg | 388.48 Ohm | ff, -40 C, 1.98 V, 10.5 uA |
| core_current | 246.33 uA | fs, 125 C, 1.98 V, 10.5 uA |
| iref_headroom | 0.834 V | sf, -40 C, 1.62 V, 10.5 uA |
| mirror_3sigma | -2.32% and 1.88% | sf, -40 C, 1.62 V, and fs, 125 C, 1.98 V |

`make crossings-transient` runs the duty bench and the buffer alone at every process against both passive corners, each at -40 and 125 C and at 1.62 and 1.98 V. On 2026-12-24 it ran in two parts. The target as first written covered the slow, fast and mixed processes (32 duty runs of both codes and 128 buffer runs), and `signoff sim signoff/studies.toml buffer duty --schematic --corner tt,tt_passives_low,tt_passives_high --at temp=-40,125 --at vdd=1.62,1.98` then added the typical process (12 and 48 more runs). The block held every transient row:

| Row | Worst | Where |
|---|---|---|
| duty | 45.85% and 54.24% | fs, low passives, 125 C, 1.98 V, and sf, high passives, -40 C, 1.62 V |
| swing_dg | 1.406 V | sf, low passives, -40 C, 1.62 V |
| node_floor | -0.211 V | sf, low passives, 125 C, 1.62 V |
| drive_level | 41.11 uW | fs, high passives, 125 C, 1.98 V |

The buffer alone missed its 45 to 55% in 3 of the 176 cases, all at sf, -40 C and 0.2 V of amplitude: 56.04% (low passives, 1.62 V), 55.62% (high passives, 1.62 V) and 55.07% (low passives, 1.98 V). There the slow nfet and fast pfet lift the trip point. In the block XI swung 0.36 V or more at these crossings, and the buffer held at 0.35 V (54.44% at most at sf), so the block's duty stayed within 54.24%. At tt the buffer alone stayed within 46.93 to 54.69%. The miss stands in pending row unbuilt:study:crossings, and the start-up bench was not run at the crossings.

## Negative resistance

The rneg bench drives 1 A of ac current into XI and out of XO with C0 of 3 pF across them, and takes -Re(V(XI) - V(XO)) at every code. The plan's lossless formula, Rneg = gm C1 C2 / (w² (C1 C2 + C0 (C1 + C2))²), drops a term. Written with R = gm / (w² C1 C2) and Cs the series load, the network gives Rneg = R / ((1 + C0 / Cs)² + (w C0 R)²), and the second term is 2% of the first at 2.5 mS and 20 pF a side. `tests/test_rneg.py` runs the bench's deck on an ideal network of 1 mS and 20 pF a side, where the formula gives 146.37 Ohm, and holds the bench to it within 1% and to the full expression within 0.1%.

## Squaring buffer

`make buffer` runs the buffer alone (`benches/buffer.sp`) on a sine at XI of 0.2, 0.35, 0.5 and 0.8 V amplitude at 16 MHz, with 20 fF on CLKOUT, for 4 us with steps of 0.1 ns at most. `isoplate/measure/buffer.py` takes the duty at CLKOUT over the last 16 periods and fails when it moved by 0.05 points or more from the 16 before, because the first stage's bias settles through 2 MOhm. The row buffer_duty of `signoff/studies.toml` holds it to the duty row's 45 to 55%. The run of 2026-12-24 gave:

| Amplitude | tt | ss | ff |
|---|---|---|---|
| 0.2 V | 52.26% | 50.14% | 53.57% |
| 0.35 V | 51.05% | 49.11% | 52.43% |
| 0.5 V | 50.39% | 48.72% | 51.69% |
| 0.8 V | 49.72% | 48.50% | 50.79% |

A first sizing of 1/0.5 um and 4/0.5 um per inverter, in probe runs not committed, gave 51.95 to 57.00% and missed at tt and ff at 0.2 V. In .op probes of self-biased inverters, equal lengths (nfets of 0.42 and 0.84 um with pfets of 1 to 12 um, at 0.5 and 1 um) tripped at 37 to 50% of the supply over tt, ss and ff, because the kit's pfet is the weaker device. So the nfet is long and the pfet short. A stage of 0.42/2 um and 8/0.35 um trips at 46 to 54% and draws 1.9 to 3.6 uA at its trip point.

## Transients on the low-Q crystal

The duty bench (`benches/duty.sp`) runs the block on the low-Q crystal with 10 uA out of the IREF pin and 20 fF on CLKOUT. A 20 ns pulse of 20 uA into XI starts the oscillation, and each of codes 0 and 31 runs for 30 us with steps of 0.5 ns at most. The last 2 us of each go into a table. `isoplate/measure/duty.py` finds the XI periods, requires each of the last 16 to lie within 0.5% of the last one's amplitude, and takes over those 16 periods the duty at CLKOUT, the greatest |V(XO) - V(XI)|, the least voltage on XI, XO and (at code 0) the drains of all 24 switches, and the mean power in the crystal's Rm. It prints the figures of both codes under the same names, so signoff judges each. In `signoff run signoff/xosc.toml` on 2026-12-24:

| Corner | Code | XI amplitude | Frequency | Duty | Drain-gate peak | Floor | Drive |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.584 V | 16.602 MHz | 50.23% | 1.165 V | -0.121 V (XI) | 17.69 uW |
| tt | 31 | 0.409 V | 16.313 MHz | 50.79% | 0.842 V | -0.004 V (XO) | 35.35 uW |
| ss | 0 | 0.676 V | 16.556 MHz | 48.17% | 1.325 V | -0.200 V (XI) | 25.98 uW |
| ss | 31 | 0.398 V | 16.286 MHz | 49.02% | 0.821 V | -0.004 V (XO) | 40.17 uW |
| ff | 0 | 0.513 V | 16.650 MHz | 51.92% | 1.046 V | -0.059 V (XI) | 12.60 uW |
| ff | 31 | 0.401 V | 16.344 MHz | 52.28% | 0.828 V | -0.003 V (XO) | 28.43 uW |

The low-Q crystal runs 1.8 to 4.1% above 16 MHz, because its motional capacitance is a hundred times the real one's, so the load pulls it a hundred times as far. At code 31 the floor is XO, 3 to 4 mV below ground at the bottom of its swing.

`tests/test_duty.py` compares the drive of the tt run by hand. The crystal's peak voltage over the motional impedance at the measured frequency, |Rm + j(w Lm - 1/(w Cm))|, gives the motional current, and I²Rm/2 gives 18.78 uW at code 0 and 35.53 uW at code 31, against 17.69 and 35.35 uW of the bench. The peak holds harmonics that the motional branch filters out, which accounts for the 6% at code 0.

The start-up bench (`benches/startup.sp`) runs code 31 for 30 us with the same kick and step, and `isoplate/measure/startup.py` takes the end of the first XI period that reaches 90% of the settled amplitude. It took 8.81 us at tt, 12.76 us at ss and 6.46 us at ff. The stretch goal of 10 us is missed at ss. The kick puts 0.4 pC into XI, a step of about 20 mV on the load of code 31, so the figure is the start-up from that step and not from noise. It lags the true 90% point by half a period to a period and a half.

XI, XO and CLKOUT over the last four periods at ss and code 31 are drawn by `make build/doc/duty_ss.png` (part of `make pictures`, not of `make`, because it runs the 30 us transient).

### The loop at work

A probe run of the duty bench on the variant without the loop (`signoff sim signoff/xosc.toml duty --schematic` on the schematic that `isoplate.loopcost` writes, 2026-12-24, not committed) gave:

| Corner | Code | XI amplitude, loop | XI amplitude, no loop | Drain-gate peak, no loop | Floor, no loop | Drive, no loop |
|---|---|---|---|---|---|---|
| tt | 0 | 0.584 V | 1.067 V | 2.037 V | -0.397 V (switch drain) | 54.71 uW |
| tt | 31 | 0.409 V | 0.551 V | 1.111 V | -0.071 V (XI) | 61.73 uW |
| ss | 0 | 0.676 V | 0.980 V | 1.863 V | -0.366 V (XI) | 51.61 uW |
| ss | 31 | 0.398 V | 0.467 V | 0.954 V | -0.025 V (XI) | 53.72 uW |
| ff | 0 | 0.513 V | 1.114 V | 2.148 V | -0.423 V (switch drain) | 53.82 uW |
| ff | 31 | 0.401 V | 0.623 V | 1.245 V | -0.113 V (XI) | 65.25 uW |

Without the loop, code 0 breaks swing_dg and node_floor at every corner. The loop of the first schematic coupled a third of the XI swing and copied the detector current once. In probe runs of 40 us, not committed, it still let XI swing 0.79 V at ff and code 0, down to -0.22 V. Halving the swing onto the detector gate or copying its current twice each took that to 0.64 to 0.67 V, and both together to 0.51 V, which the block uses. Its cost at rest rose from 0.44 to 0.64% of Rneg.

## Simulation time

Each transient runs with ngspice's KLU solver, selected in `[spice]` of `signoff/xosc.toml`. With the default solver, the first microsecond of the duty bench on the rc-extracted bank of release 2 under the schematic core of that day (before the loop was strengthened) took 161 s, and 33 s with KLU. The counts of 30 us and 0.5 ns were set after that measurement. On that rc netlist at tt and code 0, 12 us took 342 s of CPU time, 28.5 s per simulated us, so one duty run of two codes would take about 29 min, and the duty and start-up benches together would exceed their budget of 15 min about twofold even with a core per run. The budget needs 2.5 s per us or less. The layout issue has to bring the rc netlist down (fewer wiring nodes) or shorten the record. This stands in the reason of pending row xosc:spec:duty*.

On the schematic, in `signoff sim signoff/xosc.toml buffer duty startup --schematic` on 2026-12-24 with 18 runs on 8 cores, the whole took 5 min 24 s:

| Bench | Runs a corner | Time a run, tt | ss | ff | Budget |
|---|---|---|---|---|---|
| buffer (studies only) | 4 | 30 to 33 s | 29 to 32 s | 25 to 31 s | none |
| duty | 1 (two codes) | 319 s | 320 s | 323 s | 15 min with start-up |
| startup | 1 | 168 s | 164 s | 173 s | see duty |

## Amplitude loop at rest

`make loop-cost` runs the rneg bench at ss on the block and on a variant whose AMPLITUDE LOOP section (XMD, XMR, XMR2, XPD, XPC, XPC2, XCC, XCD and XRD) is removed. In the run of 2026-12-23 the loop cost 0.64% of Rneg at 9.5 uA (411.11 against 413.69 Ohm) and 0.64% at 10.5 uA (448.71 against 451.58 Ohm), against the budget of 2%. The loop at work is described under Transients below.

## Mirror Monte Carlo

The mirror bench reads P1 and the 22 P2 copies in the block at 10 uA. `make mc` runs it with 300 samples at tt, ss and ff. In the run of 2026-12-24, on the block with the buffer and the strengthened loop:

| Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| tt | -0.13% | 0.72% | -2.27% | 2.02% |
| ss | -0.02% | 0.61% | -1.84% | 1.80% |
| ff | -0.12% | 0.83% | -2.62% | 2.37% |

The run of 2026-12-23 with the cascode, before the buffer and the loop change, gave the same figures within 0.01 points.

Before the cascode, P2's drain sat at XO, and the mean was 0.48 to 0.74% with either Pierce size tried (80/0.15 and 440/0.25 um). With a sigma of 0.84% at ff, mean + 3 sigma reached 3.25% and missed the row's 3% (make mc on 2026-12-23, both sizes). A wider follower (80/1 um in place of 20/1 um) took only 0.07 points off that mean. The cascode was then sized in probe runs, not committed. In an .op run, 200/0.5 um in the n-well of VDDA left P2 in triode, with XMN at 181 uA at tt. With 300 samples at ff, 800/0.25 um in its own well overshot to a mean of -0.87% (-3.35% at mean - 3 sigma) and 1600/0.25 um to -0.79%. 800/0.15 um in its own well centres the mean within 0.13 points at tt, ss and ff.

## Sizing of the Pierce nfet

`make gmid` writes gm/ID, ID/W, gds/ID and Cgg/W tables of nfet_01v8 at L = 0.15, 0.25, 0.5 and 1 um at tt, ss and ff into `build/gmid/`. For each L it runs the rneg bench at ss on the block over a ladder of widths in fingers of 5 um, a quarter octave apart. The ladder runs from the width at which the ss table's gm/ID has fallen to 90% of its weak-inversion value down to a 32nd of it. The proposal is the width of the largest Rneg on the ladder, and it must lie inside the ladder. Every width tried is written to `build/gmid/ladder.csv`. The script then runs the proposal with every finger cut to a third. In the run of 2026-12-24, on the final schematic:

| L | W, fingers | gm/ID at 209 uA, ss | Rneg at ss | W/3 | Rneg at ss, W/3 |
|---|---|---|---|---|---|
| 0.15 um | 465 um, 93 | 16.29 | 372.08 Ohm | 154.845 um | 367.67 Ohm |
| 0.25 um | 440 um, 88 | 17.22 | 411.11 Ohm | 146.52 um | 392.05 Ohm |
| 0.5 um | 580 um, 116 | 17.07 | 403.23 Ohm | 193.14 um | 373.34 Ohm |
| 1 um | 565 um, 113 | 16.35 | 373.77 Ohm | 188.145 um | 327.51 Ohm |

The run of 2026-12-23, before the cascode, the buffer and the loop change, chose the same size at every length.

The block uses 440/0.25 um in 88 fingers, the largest Rneg at ss. The optimum is flat. At L = 0.25 um every width from 310 to 620 um lies within 0.5% of it, because past that range the gate capacitance on XI costs more than the gm gains. The first proposal rule of the script took the 90% point itself. It picked 1476/0.25 um at 395.66 Ohm, and the third of each of its proposals did as well or better, so the ladder replaced it.

## Planted fault

`tests/faults/pierce_w_third.patch` cuts each of the 88 fingers of XMN to a third, 146.52 um in all. The row rneg does not catch it. In `signoff run signoff/xosc.toml` on 2026-12-23 the faulted block gave 393.02 Ohm at ss and 9.5 uA, above the 300 Ohm limit, against 412.05 Ohm of the design. At this size the nfet is in moderate inversion (gm/ID of 17.2 at ss), and a third of the width loses little gm at the same current, as the plan expects of the cut. The nfet is not resized to catch the fault, so the fault stands in `signoff/pending` as xosc:faults:pierce_w_third with both figures. The first schematic's 80/0.15 um nfet in 16 fingers caught the same cut with 290.43 Ohm.

## Crystal

`tests/cases/crystal/xtal16.spice` states the crystal as a motional branch, taken from the 3.2 x 2.5 mm SMD class of 16 MHz fundamental parts: ESR 60 Ohm, C0 3 pF and Cm 5 fF (the class spans 3 to 7 fF), with Lm of 19.79 mH for series resonance at 16 MHz. The low-Q copy divides Lm and multiplies Cm by 100. `isoplate/crystal.py` reads the file, and `tests/test_crystal.py` checks the resonance, the Q of 33,157 and 332, and refuses a missing or garbled value.
