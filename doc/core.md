# Oscillator core

The core is a Pierce amplifier on one nfet_01v8 with its gate on XI and its drain on XO, fed by a 1:22 pfet mirror from the IREF pin and loaded on both nodes by the trimmed bank. A squaring buffer on its own supply VDD taps XI and drives CLKOUT. `cells/xosc.spice` is the schematic of the block, written by hand. The block is laid out by `cells/block_cell.py`, and `signoff run signoff/xosc.toml` holds its rows to Magic's extractions of that layout (section Layout).

## Circuit

- The Pierce nfet XMN is biased by 250 kOhm of poly resistor from XO to XI, so XI and XO sit at one VGS at DC.
- IREF flows out of the pin through P1, and P2 is 22 copies of P1, so XMN carries 22 times IREF.
- P1 is not diode-connected. The follower XMF, with its gate on the pin, drives the P1 and P2 gates (PG), so the pin sits one VGS above the diode level and keeps its compliance at ss, -40 C and 1.62 V. XMF's sink XMS copies twice the current of XP3, a small pfet on PG, through the diode XMB, and every bias current scales with IREF. XMS sets how fast PG can fall (section Bias loop at code 0).
- P2 feeds XO through the cascode XPK, whose gate is on PG and whose well is its own source. It holds P2's drain (P2D) one VSG above PG, within 0.1 V of the pin, so P1 and P2 see the same drain voltage. The follower alone cannot bring P1's drain down to XO, because the pin sits a whole nfet VGS above PG.
- The start-up path pulls PG down while the pin is dead. The inverter XSP and XSN reads the pin, and its output SU drives XSW from PG to VSS. With the pin at 0 V, SU follows VDDA and XSW pulls PG down, and P1 then lifts the pin. The inverter trips at 0.44 to 0.58 V of pin voltage, and the pin runs at 0.83 V or more. XSW is therefore off at every operating point.
- The amplitude loop limits the swing. The detector XMD sits in weak inversion on the gate voltage VB of XMB, and XCC and XCD couple half of the XI swing onto its gate. Its mean current rises with the swing, and XPD copies it twice into the pin (XPC and XPC2), so P1 and P2 carry less. XMR and XMR2, each equal to XMD on VB, sink twice the detector's rest current back out of the pin, so at rest P1 carries IREF. XMD, XMR and XMR2 each sit under a cascode with its gate on the pin (XMDK, XMRK and XMRK2), and all three see the same drain voltage. The MOS capacitor XCF on XPD's gate takes the detector's current pulses, and XPC and XPC2 feed the pin only their mean.
- The bank (cell `bank`) holds C1 on XI and C2 on XO, trimmed by TRIM4 to TRIM0.
- The buffer (subcircuit `buffer`) couples XI through XCB onto the first of four equal inverters, which 2 MOhm of poly resistor biases from its output to its input. No mean current flows in that resistor, so the first stage's output mean equals its input level and the stage holds its own duty cycle. Each inverter has a long nfet and a short pfet, which put the trip point near half the supply. The buffer taps XI, because XO carries more second harmonic.

| Device | Kind | Size | Role |
|---|---|---|---|
| XMN | nfet_01v8 | 440/0.25 um, 20 fingers | Pierce amplifier |
| XRB1 to XRB5 | res_xhigh_po_0p35 | 5 x 6.805 um, 250 kOhm | bias from XO to XI |
| XP1 | pfet_01v8 | 24/3 um, 1 finger | mirror reference |
| XP2_1 to XP2_22 | pfet_01v8 | 22 copies of XP1 | mirror output |
| XPK | pfet_01v8 | 800/0.15 um, 32 fingers, own well | cascode of P2 into XO |
| XMF | nfet_01v8 | 80/1 um, 4 fingers | IREF level shift |
| XP3 | pfet_01v8 | 1/3 um | bias of the shift and the detector |
| XMB | nfet_01v8 | 8/1 um | diode on VB |
| XMS | nfet_01v8 | 16/1 um, 2 fingers | sink of XMF, twice XMB |
| XSP | pfet_01v8 | 0.42/8 um | start-up inverter, pull-up |
| XSN | nfet_01v8 | 4/0.5 um | start-up inverter, pull-down |
| XSW | nfet_01v8 | 0.42/1 um | start-up switch on PG |
| XMD, XMR, XMR2 | nfet_01v8 | 4/2 um | detector and its two rest-current sinks |
| XMDK, XMRK, XMRK2 | nfet_01v8 | 4/1 um | cascodes of the detector and the sinks, gates on the pin |
| XPD, XPC, XPC2 | pfet_01v8 | 2/4 um | copy of the detector current, twice |
| XCF | pfet_01v8 | 24/16 um, gate on XPD's gate, source, drain and well on VDDA | filter of the detector current |
| XCC, XCD | cap_mim_m3_1 | 14 x 14 um each | coupling and divider to the detector gate |
| XRD1 to XRD20 | res_xhigh_po_0p35 | 20 x 13.585 um, 2 MOhm | DC bias of the detector gate |
| XCB (buffer) | cap_mim_m3_1 | 10 x 10 um, bottom plate on XI | coupling of the buffer |
| XRS1 to XRS20 (buffer) | res_xhigh_po_0p35 | 20 x 13.585 um, 2 MOhm | self-bias of the first inverter |
| XN1 to XN4, XP1 to XP4 (buffer) | nfet_01v8, pfet_01v8 | 0.42/2 um, 8/0.35 um | four equal inverters to CLKOUT |

## Operating point

From `make core-op` on 2026-12-24, after the core repair, which runs `benches/core_op.sp` on the schematic at 10 uA under signoff's own set-up:

| Corner | XO, XI | IREF pin | PG | P2D | XMN current | gm of XMN | gm/ID | Detector rest | VDDA current |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.625 V | 1.173 V | 0.580 V | 1.238 V | 219.8 uA | 4.88 mS | 22.2 | 0.283 uA | 233.1 uA |
| ss | 0.563 V | 1.024 V | 0.523 V | 1.019 V | 220.1 uA | 3.82 mS | 17.4 | 0.274 uA | 233.0 uA |
| ff | 0.668 V | 1.346 V | 0.684 V | 1.415 V | 219.9 uA | 5.85 mS | 26.6 | 0.293 uA | 233.4 uA |

XMN carries 22 times IREF within 0.1%, as a hand calculation of the ratio expects. Before the repair it carried 220.5 to 221.5 uA, because P1 carried the 0.05 uA that the loop's sinks left over (section Rest current of the loop). The gm/ID of 17.4 at ss agrees with the lookup table of `make gmid` (17.22 at 209 uA). Without the cascode, P2's drain sat at XO, 0.4 to 0.7 V below the pin, and XMN carried 0.5 to 1.1% more than 22 times IREF.

## Rows on the extracted block

In `signoff run signoff/xosc.toml` on 2026-12-24 (the run started at 20:14 UTC), on the block as now drawn, drc, lvs and pex were clean on `bank`, `core`, `buffer`, `xosc` and `xosc_tr`, and every row of the block but bias_start was met on its extraction. bias_start missed at one of its twelve runs through a numerical runaway of the transient, and the bench was mended and run again (below). The rneg, supply and mirror benches ran on Magic's rc netlist of `xosc`, and the powerup, duty and startup benches on the "c" netlist of `xosc_tr`. No shunt was added from every node to ground, for the reason under Shunt to ground.

| Row | Limit | Worst extracted | Where | Worst on the schematic |
|---|---|---|---|---|
| rneg | at least 300 Ohm | 355.49 Ohm | ss, 9.5 uA | 390.93 Ohm (ff, 10.5 uA), 414.87 Ohm at ss |
| core_current | at most 250 uA | 244.84 uA | fs, 10.5 uA | 245.29 uA |
| iref_headroom | at least 0.45 V | 0.940 V | ss, 10.5 uA | 1.019 V |
| iref_headroom_cold | at least 0.45 V | 0.833 V | tt, -40 C, 1.62 V, 10.5 uA | 0.913 V |
| bias_start | at least 200 uA | 221.45 uA, in a second run (below) | ss, 9.5 uA, 1 ms ramp | 221.44 uA |
| mirror_3sigma | within 3% | -2.23 to 1.62% | tt, 40 samples | -1.55 to 1.62% |
| duty | 45 to 55% | 47.86 and 51.52% | ss and ff | 48.04 and 52.16% |
| swing_dg | at most 1.8 V | 1.361 V | ss | 1.387 V |
| node_floor | at least -0.3 V | -0.224 V | ss | -0.224 V |
| drive_level | at most 100 uW | 41.57 uW | ss | 41.50 uW |
| startup (stretch) | at most 10 us | 13.32 us, missed | ss | 12.95 us |
| area (stretch) | at most 45,000 um² | 130,505 um², missed | | |

The load rows were met as before. Rneg at ss lost 14.3% to the layout, against the -12.1% of the early run with the cells extracted apart. The wiring into the core misses its budget (section Wiring), and it is the first thing to mend when Rneg needs margin back. Start-up on the twin took 9.37 us at tt and 7.02 us at ff.

In that run the powerup bench gave 218.18 to 245.09 uA at eleven of its twelve runs and 49.15 uA at ff, 9.5 uA and the 10 us ramp. There the core had settled at 221.8 uA by 15 us, and at 40.2 us XI jumped from 0.666 to -0.597 V in one step of 2.8 ns with nothing driving it and ran on to -202 V. The bias itself was on: the pin sat at 1.32 V at the end. With 1 TOhm from every node to ground in the powerup deck alone, the same run gave 221.85 uA (section Start-up from power-up). With the shunt in the deck, `signoff sim signoff/xosc.toml powerup` on 2026-12-24 met bias_start at all twelve runs with 221.45 to 248.52 uA, the least at ss, 9.5 uA and the 1 ms ramp. At tt with 10.5 uA the twin drew 248.52 uA after the 10 us ramp. The buffer toggles CLKOUT when XI carries no signal (section Block), and the figure is one sample of the current.

The planted fault pierce_w_third, the Pierce nfet cut to a third of its width, is drawn and extracted (its entry rebuilds the block). In the same run the faulted block gave 343.78 Ohm at ss, 9.5 uA and code 31, above the limit of 300 Ohm, and no row caught it. It stands in pending row xosc:faults:pierce_w_third. In an earlier sign-off of the same day, with a shunt of 1 TOhm from every node to ground in the block's configuration, signoff counted the fault as caught through one rneg run at tt whose operating point fell into a false state; without the shunt that state is gone.

### Shunt to ground

The block's configuration first added 1 TOhm from every node to ground (`rshunt`), because one .op of the rneg bench at ff on an earlier layout hit a floating piece of a bank net. On the block as now drawn that shunt gave the .op a second, false solution. In CI on 2026-12-24 the supply bench at sf and 10.5 uA gave 937.25 uA of core current, and two of the 40 mirror samples gave ratio errors of -82.2% and +309.5%. In the supply run the detector's gate DG sat at -2.5e8 V and VB at 2.13 V, above VDDA. DG is biased only through the 2 MOhm chain of res_xhigh_po from VB, and the kit's model of that resistor grows a voltage coefficient that shrinks its body resistance at hundreds of volts, so with the shunt the chain and the shunt can balance far from any real state. The same decks without the shunt gave 243.70 uA and -1.84% and -1.35%, and the rneg decks at ff ran without a singular matrix. The configuration now adds no shunt, and the rows above ran without it.

Magic orders the nodes of the rc netlist differently at each extraction of the same GDS, so the path of ngspice's direct Newton step changes from run to run. In the CI run of 2026-12-24 at 22:05 UTC, mirror sample 40 drove the body of one res_xhigh_po segment to 1e192 V in that step. ngspice printed an error, and its gmin stepping then found the right point (-0.77%), but signoff counts a run with an error as giving no value. The rneg, supply and mirror decks therefore start their operating point with gmin stepping (`noopiter`). The same sample then gave -0.77% without the error. On a fresh extraction, `signoff sim signoff/xosc.toml rneg supply mirror` gave the same worst figures as the sign-off above, and on the schematic the same figures as before (2026-12-24).

### Crossings on the extracted block

`make crossings-extracted` runs the rneg and supply benches on `xosc` and the powerup bench on the twin at the 52 crossings of `make crossings`, both IREF values, and the start-up bench on the twin at ss with high passives, -40 C and 1.62 V. Its rneg and supply part ran again on 2026-12-24 without the shunt to ground (`signoff sim signoff/studies.toml rneg supply` at the same crossings, 208 runs, 9 min 23 s on 8 cores) and held at every crossing. The start-up figure is from the run of the same day with the shunt, and the powerup bench was not run at the crossings on the twin.

| Row | Worst | Where |
|---|---|---|
| rneg | 355.49 Ohm | ss, 125 C, 1.62 V, 9.5 uA |
| core_current | 246.10 uA | fs, 125 C, 1.98 V, 10.5 uA |
| iref_headroom | 0.757 V | sf, -40 C, 1.62 V, 10.5 uA |
| startup (stretch) | 9.57 us, met | ss with high passives, -40 C, 1.62 V |

In the first run of these crossings, with the shunt, the rneg bench fell into a false operating point with negative Rneg at 10 of the 32 codes at sf with high passives and at one code at tt with low passives, both at -40 C, 1.62 V and 9.5 uA (-215.03 and -185.13 Ohm). Without the shunt every code held there (section Shunt to ground).


## Rows on the schematic

In `signoff run signoff/xosc.toml` on 2026-12-24, after the core repair and before the block was laid out, every row that a schematic can answer was met on it, and only the stretch goal of start-up was missed.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| rneg | at least 300 Ohm | 390.93 Ohm | ff, 10.5 uA |
| core_current | at most 250 uA | 245.29 uA | fs, 10.5 uA |
| iref_headroom | at least 0.45 V | 1.019 V | ss, 10.5 uA |
| iref_headroom_cold | at least 0.45 V | 0.913 V | tt, -40 C, 1.62 V, 10.5 uA |
| bias_start | at least 200 uA | 221.44 uA | ss, 9.5 uA, 1 ms ramp |
| mirror_3sigma | within 3% | -1.55 to 1.62% | tt, 40 samples |
| duty | 45 to 55% | 48.04 and 52.16% | ss, code 0, and ff, code 31 |
| swing_dg | at most 1.8 V | 1.387 V | ss, code 0 |
| node_floor | at least -0.3 V | -0.224 V on XI | ss, code 0 |
| drive_level | at most 100 uW | 41.50 uW | ss, code 31 |
| startup (stretch) | at most 10 us | 12.95 us, missed | ss |

At ss the least Rneg was 414.87 Ohm at 9.5 uA, at code 31. Before the repair the same run gave 388.48 Ohm at ff, 245.87 uA, 0.999 V, 0.910 V, 48.17 to 52.28%, 1.325 V, -0.200 V and 40.17 uW for the rows in the same order, and had no powerup bench.

Rneg against the code at ss is drawn by `make build/doc/rneg_ss.png` (part of `make`). It is highest near code 5 and falls to its least at code 31, where the load is largest.

The crossings that the specification's ranges allow were run once outside CI with `make crossings` on 2026-12-24, after the core repair. It runs the rneg, supply, mirror and powerup benches on the schematic at the five processes, each with its own passive corner and with the other ones (res and cap both low or both high, as `signoff/studies.toml` lists them), at -40 and 125 C and at 1.62 and 1.98 V. That is 52 cases, each at both IREF values for rneg, supply and powerup, at both ramps for powerup, and with 40 mismatch samples for the mirror. The powerup bench was run again at the same crossings with `signoff sim signoff/studies.toml powerup`, after it took Gear integration (section Start-up from power-up). Every row held:

| Row | Worst | Where |
|---|---|---|
| rneg | 390.93 Ohm | ff, -40 C, 1.98 V, 10.5 uA |
| core_current | 246.53 uA | fs with high passives, 125 C, 1.98 V, 10.5 uA |
| iref_headroom | 0.836 V | sf, -40 C, 1.62 V, 10.5 uA |
| bias_start | 220.27 uA | sf, -40 C, 1.62 V, 9.5 uA, 10 us ramp |
| mirror_3sigma | -2.23% and 2.05% | sf with high passives, -40 C, 1.62 V, and fs with low passives, 125 C, 1.98 V |

The run before the repair, on the same day, gave 388.48 Ohm, 246.33 uA, 0.834 V and -2.32 to 1.88% at the same crossings, and had no powerup bench.

`make crossings-transient` runs the duty bench and the buffer alone at every process against both passive corners, each at -40 and 125 C and at 1.62 and 1.98 V: 44 duty runs of both codes and 176 buffer runs. On 2026-12-24, on the repaired core, it took 29 min on 8 cores, and the block held every transient row:

| Row | Worst | Where |
|---|---|---|
| duty | 45.70% and 54.24% | fs with high passives, 125 C, 1.98 V, and sf with high passives, -40 C, 1.62 V |
| swing_dg | 1.434 V | ss with low passives, 125 C, 1.62 V |
| node_floor | -0.229 V | sf with high passives, 125 C, 1.98 V |
| drive_level | 42.78 uW | fs with high passives, 125 C, 1.98 V |

A first run of the target on the repaired core with XMS equal to XMB failed to settle at five crossings (section Bias loop at code 0). The run before the repair gave 45.85 to 54.24%, 1.406 V, -0.211 V and 41.11 uW.

The buffer alone missed its 45 to 55% in 3 of the 176 cases, all at sf, -40 C and 0.2 V of amplitude: 56.04% (low passives, 1.62 V), 55.62% (high passives, 1.62 V) and 55.07% (low passives, 1.98 V). There the slow nfet and fast pfet lift the trip point. In the block XI swung 0.36 V or more at these crossings, and the buffer held at 0.35 V (54.44% at most at sf), so the block's duty stayed within 54.24%. At tt the buffer alone stayed within 46.93 to 54.69%. The miss stands in pending row unbuilt:study:crossings, and the start-up bench was not run at the crossings.

## Start-up from power-up

The powerup bench (`benches/powerup.sp`) ramps VDDA and VDD together from 0 V over the row's ramp time, 10 us or 1 ms, and takes the current from VDDA 100 us after the ramp. The IREF sink is a behavioural source of IREF times tanh(V / 50 mV) on its pin. It stops sinking as the pin reaches 0 V, as the chip's bias generator does. No crystal is connected, so the core does not oscillate. The step was first allowed to grow to 1 us. With trapezoidal integration and that step, one crossing of the schematic (ss with low passives, -40 C, 1.62 V, 10.5 uA, 10 us ramp) ran away numerically, with XI rising to 12 kV. Gear's method held it, but on the block's twin it ran away too, with XI at -201 V at tt, 9.5 uA, as the 1 ms ramp ended. With steps of 0.1 us, gear still ran away on the buffer's input (39 kV at ff, 10.5 uA, 10 us ramp) while the buffer toggled CLKOUT with no signal on XI. The deck now integrates trapezoidally with steps of 0.1 us at most and a truncation tolerance of 1 (ngspice's trtol, 7 by default), which gave 245.03 uA for that case, as the schematic did (245.04 uA). Those runs had 1 TOhm from every node to ground in the block's configuration. When that shunt left the configuration (section Shunt to ground), KLU let XI jump by 1.26 V in one step of 2.8 ns on the twin at ff, 9.5 uA and the 10 us ramp, and run to -202 V. The powerup deck now sets the shunt for itself. It starts at 0 V and follows the ramp, so it does not search for an operating point the way an .op does. With the shunt that case gave 221.85 uA, and with Sparse 1.3 in place of KLU and no shunt 221.83 uA (probe runs of 2026-12-24, not committed).

On the first schematic the bench reproduced the review's dead state. At tt the core drew 0.011 uA after both ramps and both IREF values, with the pin at 0 V (signoff sim on 2026-12-24). PG follows VDDA up through the 14 pF of P1 and P2 gate, so P1, P2 and XP3 stay off, XMS copies XP3 and is off too, and XMF can only pull PG up.

The start-up path senses the pin, which the dead state holds at 0 V and the running bias at 0.83 V or more (0.836 V at sf, -40 C, 1.62 V and 10.5 uA). While the pin lies below the trip point of the inverter XSP and XSN, SU is high and XSW pulls PG towards VSS. P1 then charges the pin until the inverter trips, and XSW lets go. A path gated by VB would let go when XP3 first conducts, with PG near 1.0 V and P1 still far below IREF (design review, finding 34). The inverter's trip point, from a DC sweep of the two devices alone, was:

| Corner | tt | ss | ff | ss, -40 C, 1.62 V | sf, -40 C, 1.62 V | fs, -40 C, 1.62 V |
|---|---|---|---|---|---|---|
| trip | 0.521 V | 0.438 V | 0.582 V | 0.533 V | 0.481 V | 0.557 V |

A first inverter of 0.42/2 and 2/0.5 um tripped at 0.52 to 0.66 V. The pfet was lengthened and the nfet widened to leave the pin's ripple more room (section Rest current of the loop).

At the operating point the pin holds SU at VSS. `tests/test_core.py` runs the block at 125 C and 10.5 uA, at ss with 1.62 V and at ff with 1.98 V, and requires the block to run and both XSW and the inverter to carry under 10 nA, 0.1% of IREF. XSW carried 0.007 and 0.016 nA and the inverter 0.39 and 0.41 nA in the run of 2026-12-24.

In `signoff run signoff/xosc.toml` on 2026-12-24, on the schematic, the row bias_start was met at tt, ss and ff, both IREF values and both ramps, with 221.44 to 245.01 uA, the same currents as the supply bench at each corner within 0.01 uA. On the twin it was met with 221.45 to 248.52 uA once the deck set its own shunt to ground (section Rows on the extracted block). At the crossings of `make crossings` the least was 220.27 uA (sf, -40 C, 1.62 V, 9.5 uA, 10 us ramp) over 208 cases.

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

The duty bench (`benches/duty.sp`) runs the block on the low-Q crystal with 10 uA out of the IREF pin and 20 fF on CLKOUT. Each of codes 0 and 31 starts near its settled state and runs for 13.5 us with steps of 0.5 ns at most. The last 2 us of each go into a table. `isoplate/measure/duty.py` finds the XI periods, requires each of the last 16 to lie within 0.5% of the last one's amplitude, and takes over those 16 periods the duty at CLKOUT, the greatest |V(XO) - V(XI)|, the least voltage on XI, XO and (at code 0) the drains of all 24 switches, and the mean power in the crystal's Rm. It prints the figures of both codes under the same names, so signoff judges each. In `signoff run signoff/xosc.toml` on 2026-12-24:

| Corner | Code | XI amplitude | Frequency | Duty | Drain-gate peak | Floor | Drive |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.628 V | 16.599 MHz | 50.12% | 1.252 V | -0.150 V (XI) | 20.38 uW |
| tt | 31 | 0.431 V | 16.312 MHz | 50.70% | 0.878 V | -0.005 V (XO) | 39.05 uW |
| ss | 0 | 0.705 V | 16.554 MHz | 48.04% | 1.387 V | -0.224 V (XI) | 28.28 uW |
| ss | 31 | 0.405 V | 16.285 MHz | 48.99% | 0.827 V | -0.005 V (XO) | 41.50 uW |
| ff | 0 | 0.562 V | 16.646 MHz | 51.63% | 1.141 V | -0.087 V (XI) | 14.99 uW |
| ff | 31 | 0.432 V | 16.343 MHz | 52.16% | 0.884 V | -0.004 V (XO) | 32.71 uW |

Against the first schematic (0.584, 0.409, 0.676, 0.398, 0.513 and 0.401 V in the same order) XI swings more, because the repaired loop's detector rests at 0.28 uA in place of 0.35 uA and must rectify a larger swing for the same current. The greatest drain-gate voltage rose from 1.325 to 1.387 V and the floor fell from -0.200 to -0.224 V, both at ss and code 0.

The low-Q crystal runs 1.8 to 4.0% above 16 MHz, because its motional capacitance is a hundred times the real one's, so the load pulls it a hundred times as far. At code 31 the floor is XO, 4 to 5 mV below ground at the bottom of its swing.

`tests/test_duty.py` compares the drive of the tt run by hand. The crystal's peak voltage over the motional impedance at the measured frequency, |Rm + j(w Lm - 1/(w Cm))|, gives the motional current, and I²Rm/2 gives 21.96 uW at code 0 and 38.98 uW at code 31, against 20.38 and 39.05 uW of the bench. The peak holds harmonics that the motional branch filters out, which accounts for the 8% at code 0.

### Start of the duty record

The bench does not start the oscillation from a kick. At the operating point the current source Ihold, across the crystal's motional inductance, carries a motional current that circulates through the inductor, and it falls to zero within 1 ns of t = 0. The inductor then hands that current to the motional branch. No `uic` is needed, and every other node starts at its operating point. Element initial conditions are ignored by ngspice 45 without `uic`, and with it every other node starts at 0 V and the bias in its dead state (design review, finding 31). ngspice reaches the inductor's inner node as `xq.m1` from the deck.

Ihold is 0.67 mA at code 0 and 0.99 mA at code 31, 95% of the least settled motional current of each code over tt, ss and ff (0.707 and 1.043 mA at ff, from the drive as sqrt(2 P / Rm)). The first choice, the settled current at tt (0.824 mA at code 0), started ff 17% above its settled amplitude. The loop then took more than IREF from P1, the bias fell into its state with no current, and the start-up path restarted it four times in 12 us before XI settled (probe of 2026-12-24, not committed). The same start on the first schematic, without the start-up path, left the core dead with XI decaying. The loop's current is not yet limited below IREF. At code 0 it already takes most of IREF in the settled state. In probes of the duty deck at 10.5 uA, P1 carried 3.65 uA at tt, 5.10 uA at ss and 2.88 uA at ff over the last 2 us. A limit must therefore sit between about three quarters of IREF and IREF itself. This weakness is written in the reason of pending row xosc:spec:duty*. The start-up bench, which grows XI from a kick, settled at tt, ss and ff without a restart.

`make record-study` runs `benches/duty_record.sp`, 20 us of each code with the same start, at tt, ss and ff. `isoplate/record.py` cuts each table into the records that the duty bench would write, ending every 0.25 us, applies the post script's settling test to each, and takes the shortest record from which every longer one settles. In the run of 2026-12-24:

| Corner | Code 0 | Code 31 |
|---|---|---|
| tt | 4.25 us | 8.00 us |
| ss | 6.75 us | 10.50 us |
| ff | 7.25 us | 4.75 us |

The bench takes 10.5 us with a quarter more, rounded up to 13.5 us. `tests/test_record.py` holds the script to a hand calculation on an envelope that decays as exp(-t / tau), and fails it on a record that never settles, a table shorter than one record and a garbled table.

On the repaired schematic before XMS was widened (section Bias loop at code 0), the 30 us record of the first bench gave duty within 0.2 points of the 13.5 us record, floors within 3.2 mV and drain-gate peaks within 1.9%. The largest differences were at ss and code 31, where the 13.5 us record gave an XI amplitude 0.9% lower, a drain-gate peak 1.9% lower (0.827 against 0.843 V) and a drive 1.8% lower (41.52 against 42.29 uW), because the settling test allows a slow creep of 0.5% over 16 periods (signoff sim of both decks together on 2026-12-24). These figures lie far inside their limits.

The start-up bench (`benches/startup.sp`) keeps its kick. It runs code 31 for 30 us from a 20 ns pulse of 20 uA into XI, and `isoplate/measure/startup.py` takes the end of the first XI period that reaches 90% of the settled amplitude. It took 9.12 us at tt, 12.95 us at ss and 6.83 us at ff. The stretch goal of 10 us is missed at ss. The kick puts 0.4 pC into XI, a step of about 20 mV on the load of code 31, so the figure is the start-up from that step and not from noise. It lags the true 90% point by half a period to a period and a half.

XI, XO and CLKOUT over the last four periods at ss and code 31 are drawn by `make build/doc/duty_ss.png` (part of `make pictures`, not of `make`, because it runs the duty transient).

### The loop at work

A probe run of the duty bench, then 30 us from a kick, on the variant without the loop (`signoff sim signoff/xosc.toml duty --schematic` on the schematic that `isoplate.loopcost` writes, 2026-12-24, before the core repair, not committed) gave:

| Corner | Code | XI amplitude, loop before the repair | XI amplitude, no loop | Drain-gate peak, no loop | Floor, no loop | Drive, no loop |
|---|---|---|---|---|---|---|
| tt | 0 | 0.584 V | 1.067 V | 2.037 V | -0.397 V (switch drain) | 54.71 uW |
| tt | 31 | 0.409 V | 0.551 V | 1.111 V | -0.071 V (XI) | 61.73 uW |
| ss | 0 | 0.676 V | 0.980 V | 1.863 V | -0.366 V (XI) | 51.61 uW |
| ss | 31 | 0.398 V | 0.467 V | 0.954 V | -0.025 V (XI) | 53.72 uW |
| ff | 0 | 0.513 V | 1.114 V | 2.148 V | -0.423 V (switch drain) | 53.82 uW |
| ff | 31 | 0.401 V | 0.623 V | 1.245 V | -0.113 V (XI) | 65.25 uW |

Without the loop, code 0 breaks swing_dg and node_floor at every corner. The loop of the first schematic coupled a third of the XI swing and copied the detector current once. In probe runs of 40 us, not committed, it still let XI swing 0.79 V at ff and code 0, down to -0.22 V. Halving the swing onto the detector gate or copying its current twice each took that to 0.64 to 0.67 V, and both together to 0.51 V, which the block used until the repair. Its cost at rest rose from 0.44 to 0.64% of Rneg.

## Simulation time

Each transient runs with ngspice's KLU solver, selected in `[spice]` of `signoff/xosc.toml`. With the default solver, the first microsecond of the duty bench on the rc-extracted bank of release 2 under the schematic core of that day took 161 s, and 33 s with KLU. Magic's rc netlist of the whole block is too slow for the transients (57.6 and 67.0 s per simulated us in the two runs of `make twin-check`), so they run on the twin `xosc_tr`, extracted with "c" (section Twin and second simulation). In the sign-off of 2026-12-24 (the run started at 20:14 UTC) each bench of `signoff/xosc.toml` took, as one run a corner and on 8 cores shared by all runs, the times below. The powerup times are from the second run of that bench with its own shunt, while `make twin-check` shared the cores.

| Bench | Netlist | Runs | Longest run | All runs | Budget |
|---|---|---|---|---|---|
| rneg | `xosc`, "rc" | 6 | 64 s | 64 s | 1 min a configuration |
| supply | `xosc`, "rc" | 14 | 4 s | 21 s | 1 min a configuration |
| mirror | `xosc`, "rc" | 40 | 6 s | 41 s | 4 min |
| load | `bank`, "rc" | 5 | 45 s | 56 s | |
| powerup | `xosc_tr`, "c" | 12 | 562 s | 906 s | 5 min |
| duty | `xosc_tr`, "c" | 3, two codes each | 274 s | 276 s | 20 min with start-up |
| startup | `xosc_tr`, "c" | 3 | 290 s | 516 s | see duty |

The spec checks took 1,074 s in all. Duty and start-up together stayed within 8.7 min of wall time. The powerup bench misses its budget of 5 min. Its step is held to 0.1 us with a truncation tolerance of 1, because at 1 us, and at 0.1 us with the default tolerance, the twin's solution ran away numerically on XI or on the buffer's input (section Start-up from power-up). The runs at ff took longest, while the buffer toggled CLKOUT with no signal on XI. The miss stands in pending row unbuilt:layout:xosc.

## Layout

The core and the buffer are drawn as cells of their own by `cells/core_cell.py` (`isoplate/core.py`), from their subcircuits in `cells/xosc.spice`. Every device line is drawn by the library: `mos()` for each MOS device, `resistor()` for each poly chain, one MIM unit for each of XCC, XCD and XCB, and P1 with its 22 P2 copies in the common-centroid pattern of `mirror_bias_24x3`. Each MOS group and each resistor chain sits in its own ring of its tap kind, and the cascode XPK in its own n-well ring on P2D. The groups are placed in rows and the nets are routed over the whole cell with `route.py`. The core's XI and XO pads sit 3 um above and below the centre line of the Pierce nfet's group, and the buffer's XI and CLKOUT leave from opposite corners. `make` draws `build/doc/core.png` and `build/doc/buffer.png`.

### Block

`cells/block_cell.py` (`isoplate/block.py`) draws the block `xosc` from the bank's description and the subcircuits of `cells/xosc.spice`, and writes the same drawing again under the top cell `xosc_tr`. The bank keeps its own origin, so its channel lies on y = 0 with both line ends at its left edge. The core sits 8 um to its left, placed so that its XI and XO pads are mirror images about that line. The core draws these pads 3 um above and below the centre line of the Pierce nfet's group. The buffer sits above the bank's left end. XI and XO are routed from the bank's line ends to the core's pads as a mirrored pair. The router mirrors pairs about a vertical axis, so the pair is routed on the drawing turned by 90 degrees and its wires are turned back. Every other net is then routed over the whole block, a p-tap ring on VSS closes it, and the ports other than XI and XO get met3 pads inside the ring. XI and XO are labelled on the bank's line ends. `make` draws `build/doc/xosc.png`.

The bank's 24 switch drains are labelled with their schematic names (`xbank/BI4_TL1` and so on) in the top cell. The units of each side are symmetric, so LVS alone leaves these nets unnamed in the extraction, and the duty bench takes the node floor on them.

| Cell | Area | Extraction |
|---|---|---|
| xosc | 130,505 um² | "rc" |
| xosc_tr (the same drawing) | 130,505 um² | "c" |
| core | 32,876 um² | "rc" |
| buffer | 1,709 um² | "rc" |
| bank | 51,945 um² | "rc" |

The block is far above the stretch goal of 45,000 um². The core's floorplan is a first one, with a mirror column 198 um tall, and the block leaves wide empty areas above the bank and beside the core.

`xosc_tr`'s schematic holds the block's own three instances, so a net inside it has the same name in both extractions. The transient benches (duty, startup and powerup) instantiate `xosc_tr`, and every other bench instantiates `xosc`.

The first block placed the buffer's XI and CLKOUT ports on facing sides, and the router ran CLKOUT beside XI for 37 um on met3. The twin's extraction held 3.98 fF between them. With no crystal, each CLKOUT edge moved XI by 1.2 mV, which the buffer's self-biased first stage amplified, so the buffer toggled CLKOUT on its own at about 6 MHz and dragged XO with it. The buffer's ports now leave from opposite corners, and the extraction holds no capacitance between CLKOUT and XI. CLKOUT still couples 0.07 fF into the buffer's own input BI, and with no crystal the buffer still toggles on its own, which the powerup bench meets (section Start-up from power-up). With the crystal, XI's swing drives the buffer.

The areas, and drc, lvs and pex clean on all five cells, are from `signoff run signoff/xosc.toml` on 2026-12-24.

### Geometric check of the block

`make check-layout` checks the block three times: P1 and P2 (the pfet_24x3 units), the bank's whole and half units (mim_14p3x14p3 and mim_7p15x14p3), and the rings of every other device. In the run of 2026-12-24 on the block as now drawn, all three passed: P1 and P2 kept their 23 active units and 26 dummies with centroids 0.0 nm apart, the bank its 92 active units and 48 dummies with all twelve groups 0.0 nm apart, and each of the 226 MOS gates, 45 resistor bodies and 140 bank units lay in a ring of its own. The core's three coupling capacitors are not units of a matched structure and need no ring. With the planted fault guard_ring_deleted applied to a copy, the block's check failed on each of the 140 bank units: the innermost ring around them was then the block's, which also holds the core's resistors and the rings of the core and the buffer.

### Wiring

`make block-wiring` extracts the block with `signoff extract` and measures Magic's rc netlist with `isoplate/measure/blockwiring.py`, which reuses the nodal solver of `wiring.py`. The budget is 3 Ohm a path, and the XI and XO routes between the bank and the core must agree within 2% in R and in C. The effective figure shares 1 A among the end terminals in proportion to device size, and the worst figure is one terminal on its own. The returns are taken from the Pierce nfet's source, where the loop through the load closes. The run of 2026-12-24 on the block as now drawn gave:

| Path | Effective | Worst terminal |
|---|---|---|
| XI to the bank's plates | 1.53 Ohm | 11.3 Ohm |
| XO to the bank's plates | 1.50 Ohm | 11.2 Ohm |
| XI to the Pierce gate | 262.7 Ohm | 2,558 Ohm |
| XO to the Pierce drain | 43.6 Ohm | 54.0 Ohm |
| Pierce source to the XI-side switches | 35.06 Ohm | 130.6 Ohm |
| Pierce source to the XO-side switches | 35.03 Ohm | 130.6 Ohm |

The first run, on the block before the buffer's ports moved to opposite corners, gave 272 Ohm to the Pierce gate, 43.4 Ohm to its drain and 38.8 Ohm on each return, with the bank's paths the same.

The bank meets the budget on both nets, and the paths into the core miss it. Magic puts every transistor terminal at the middle of its gate, so the paths to the Pierce nfet and the returns hold the nfet's own gate poly and diffusion as well as the wiring. The routes across the 8 um gap hold no node of Magic's inside the gap. On XI one resistor of 4.68 Ohm runs from the core's pad to the bank's line end, most of it the single via3 cut at the pad (3.41 Ohm in Magic's rules for sky130A). On XO the route is folded into one resistor of 16.38 Ohm that ends 53 um inside the core. In the first run XI reached a point at the same depth through 16.19 Ohm against 16.29 Ohm on XO, within 0.6%; that comparison was not made again. Route C cannot be separated from this extraction, so the 2% match in C is not decided. The target exits with an error on these misses, which stand in pending row unbuilt:layout:xosc. The core's XI and XO run on single tracks with single cuts, and the Pierce gate is fed from one end of its strap. That is where Rneg loses most of its margin (section Rows on the extracted block).

`tests/test_blockwiring.py` holds the target against a hand calculation on a met4 strip of 10 by 3.2 um at 0.047 Ohm a square (0.146875 Ohm), with swapped ports, each limit just passed on both sides and missing or garbled inputs.

### Twin and second simulation

`make twin-check` runs the duty bench at tt on Magic's rc netlist of `xosc` (a copy of the deck that instantiates `xosc`, with `minutes = 150`) beside the bench on the twin, and holds the twin to it: duty within 0.2 points, and the drain-gate peak, the floor and the drive each on the safe side of the rc figure or within 1%, 10 mV and 2%. The run of 2026-12-24 on the block as now drawn, without the shunt to ground, passed:

| Code | Figure | Twin ("c") | Block ("rc") |
|---|---|---|---|
| 0 | duty | 49.345% | 49.443% |
| 0 | drain-gate peak | 1.23394 V | 1.22282 V |
| 0 | floor | -0.15416 V | -0.13206 V |
| 0 | drive | 21.8121 uW | 21.3571 uW |
| 31 | duty | 50.275% | 50.267% |
| 31 | drain-gate peak | 0.87003 V | 0.8714 V |
| 31 | floor | -0.00502 V | -0.00147 V |
| 31 | drive | 39.4121 uW | 37.8849 uW |

The twin's duty lies 0.098 and 0.008 points from the rc figure. Its peak is 0.91% higher at code 0 and 0.16% lower at code 31, and its floor and drive are on the safe side at both codes. The rc run took 1,809 s for the 27 us of both codes (67.0 s per simulated us) and the twin 246 s (9.1 s per us), with other runs sharing the 8 cores. The first run, on the block before the buffer's ports moved and with the shunt, passed as well (duty within 0.088 points, 57.6 and 8.6 s per simulated us). `tests/test_twin.py` holds the comparison at each allowance just passed on both sides.

### Early extracted run

`make early-extracted` runs outside CI. It extracts the core, the buffer and the bank with `signoff extract`, on Magic's "rc" and on its "c" netlists, and simulates the block with the extracted cells in place of their subcircuits. The run of 2026-12-24, on the core whose XI and XO pads still sat 27 um apart on its right side, gave Rneg at ss and code 31:

| IREF | Schematic | Core, buffer and bank extracted with "rc" | Change |
|---|---|---|---|
| 9.5 uA | 414.87 Ohm | 364.73 Ohm | -12.1% |
| 10.5 uA | 452.90 Ohm | 396.10 Ohm | -12.5% |

Both stay above the limit of 300 Ohm. XI and XO run on single tracks inside the core, and the Pierce gate is fed from one end of its strap, which we take to be most of the loss.

The same run timed the duty deck's circuit at tt and code 0 for 2 us, with ngspice's total analysis time (operating point and transient, one thread, KLU) and three nodes saved. The seven runs shared 8 cores.

| Extracted | Netlists | CPU s per simulated us |
|---|---|---|
| none | schematic | 6.4 |
| core and buffer | "rc" | 41.7 |
| bank | "rc" | 40.7 |
| core, buffer and bank | "rc" | 73.0 |
| core and buffer | "c" | 7.7 |
| bank | "c" | 7.1 |
| core, buffer and bank | "c" | 9.7 |

At 73 s per us, one duty run of two 13.5 us records would take 33 min. The "c" netlists of all three cells run at 1.5 times the schematic's time.

The target ends with `isoplate.measure.netstats` on each rc netlist. The nets of the supplies, the wells and the crystal nodes were, in that run:

| Cell | Net | Resistors | Metal | Well or substrate | Diffusion or poly | Nodes |
|---|---|---|---|---|---|---|
| core | VDDA (P1, P2 and pfet wells) | 11,323 | 6,020 | 685 | 4,618 | 252 |
| core | VSS (substrate) | 2,857 | 844 | 1,401 | 612 | 146 |
| core | P2D (the cascode's well) | 1,573 | 497 | 669 | 407 | 136 |
| core | XI | 121 | 17 | 0 | 104 | 30 |
| core | XO | 122 | 17 | 0 | 105 | 68 |
| buffer | VSS (substrate) | 432 | 103 | 307 | 22 | 45 |
| buffer | VDD (pfet well) | 120 | 49 | 43 | 28 | 19 |
| buffer | XI | 1 | 1 | 0 | 0 | 2 |
| bank | VSS (substrate) | 8,763 | 5,573 | 1,180 | 2,010 | 410 |
| bank | VDDA (pfet well) | 363 | 110 | 228 | 25 | 55 |
| bank | XI | 132 | 132 | 0 | 0 | 54 |
| bank | XO | 132 | 132 | 0 | 0 | 54 |

Of the core's 149 devices, 26 are shorted dummy pfets on VDDA (the mirror's), and of the bank's 236, 48 are shorted dummy MIM units. The buffer has none. Most of the core's cost is the mirror's VDDA mesh, where 9,201 of the 11,323 resistors are above 10 kOhm.

## Amplitude loop at rest

`make loop-cost` runs the rneg bench at ss on the block and on a variant whose AMPLITUDE LOOP section (XMD, XMR, XMR2, their cascodes, XPD, XPC, XPC2, XCF, XCC, XCD and XRD) is removed. In the run of 2026-12-24, after the core repair, the loop cost 0.75% of Rneg at 9.5 uA (414.87 against 418.00 Ohm) and 0.73% at 10.5 uA (452.90 against 456.24 Ohm), against the budget of 2%. Before the repair it cost 0.64% (run of 2026-12-23). The larger detector gate (4/2 um in place of 4/1 um) loads the divider onto it a little more.

## Rest current of the loop

At rest the loop must leave P1 with IREF alone. XMR and XMR2 sink the detector's rest current back out of the pin, and they must match XMD and not only share its gate voltage. In the first schematic XMR and XMR2 sat on the pin (1.0 to 1.3 V) and XMD on XPD's gate (0.7 to 0.8 V), and XPC and XPC2 likewise drove the pin while XPD sat at its own VSG. In .op probes on 2026-12-24 under signoff's set-up, not committed, at 10 uA:

| Corner | XMR over XMD, first schematic | XPC over XPD | P1 | XMR over XMD, now | XPC over XPD | P1 |
|---|---|---|---|---|---|---|
| tt | 1.068 | 0.994 | 10.05 uA | 1.001 | 0.995 | 10.00 uA |
| ss | 1.039 | 0.995 | 10.03 uA | 1.000 | 0.996 | 10.00 uA |
| ff | 1.097 | 0.992 | 10.08 uA | 1.001 | 0.994 | 10.00 uA |

The difference follows the drain voltage, not the length: XMD and XMR at 8/2 or 16/4 um still differed by 3 to 10%. Each of XMD, XMR and XMR2 now sits under an equal 4/1 um cascode whose gate is on the pin, and all three drains sit one cascode VGS below the pin (0.46 to 0.64 V, and 0.24 V at sf, -40 C and 1.62 V). The pfets were left as they are. XPC's drain must stay on the pin, above XPD's, and its 0.5% shortfall is 0.003 uA at rest.

The cascode on the detector follows the pin, and the pin took the detector's current pulses at 16 MHz. In a probe at ff and code 31 the pin swung 0.48 V peak to peak and dipped below the start-up path's trip point. The path fired, and XI settled 31% high. The MOS capacitor XCF on XPD's gate, 2.0 to 2.3 pF at tt, ss and ff in .op runs, passes the mean of the pulses to XPC and XPC2. With it the pin's ripple was 0.05 V in the same probe, and XI settled at 0.432 V against 0.401 V in the first schematic.

Each sink and copy then adds its mismatch to P1. With the 4/1 um nfets and 2/2 um pfets of the first loop under 2/1 um cascodes, the port figure of the mirror bench (section Mirror through the ports) spanned -3.03 to 2.99% at ff over 300 samples (sigma 1.00%), against 0.83% for P2 over P1 alone. Probes of 300 samples at ff, with 2/1 um cascodes and without XCF, gave:

| XMD, XMR | XPD, XPC | Detector rest at tt | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| 4/1 um | 2/2 um | 0.33 uA | -3.03% | 2.99% |
| 4/2 um | 2/4 um | 0.25 uA | -2.67% | 2.54% |
| 4/3 um | 2/4 um | 0.21 uA | -2.65% | 2.50% |
| 8/4 um | 4/4 um | 0.38 uA | -2.69% | 2.57% |

The loop takes 4/2 and 2/4 um. The longer nfet halves the detector's share of the mismatch, because it has twice the area and three quarters of the current, and it adds less gate capacitance to the divider than 8/4 um. The lower rest current raises the settled swing a little, because the detector must rectify a larger swing for the same current (section Transients on the low-Q crystal).

## Bias loop at code 0

At code 0 the amplitude loop takes most of IREF from P1 in the settled state, and at -40 C and 1.62 V nearly all of it. The pin, P1, the follower XMF and PG form a loop of their own, and PG can fall only as fast as XMS discharges its 14 pF of P1 and P2 gate (0.05 V per us at 0.7 uA, with XMS equal to XMB). When the detector's current fell, the pin, with under 1 pF of its own, fell faster than PG. XMF turned off, the pin dropped to the start-up path's trip point, and the path restarted the bias.

`make crossings-transient` on the repaired core with XMS equal to XMB found this at five crossings, all at -40 C, 1.62 V and code 0 (tt, ss and sf with low passives, sf with high passives, and ff). XI did not settle in the 13.5 us record, and it did not settle in 30 us from the first bench's kick either. The pin swung in a cycle of about 0.6 us before it fell (probe at tt with low passives, not committed). The first schematic, started the same way from the operating point, fell into the state with no current and stayed there, because it had no start-up path.

Four mends were probed, and each settled XI at the five crossings:

| Mend | Core current at fs, 10.5 uA | tt, ss and ff in make record-study | The five crossings in the duty bench |
|---|---|---|---|
| XMS four times XMB (32/1 um) | 247.20 uA | settled by 10.75 us | settled |
| XMS twice XMB (16/1 um) | 245.29 uA | settled by 10.50 us | settled |
| 6 pF of nfet gate on the pin | unchanged, no DC path | ff at code 0 never settled, XI wandered between 0.51 and 0.64 V over 20 us | settled |
| 2 pF of nfet gate on the pin | unchanged, no DC path | settled by 10.50 us | settled |

A capacitor on the pin slows the pin below PG, but it also slows the loop that the amplitude regulation runs through, and 6 pF made the amplitude loop ring at ff. The block takes XMS at twice XMB, which raises PG's slew instead, for 1.4 uA more of the 250 uA row. These were probe runs of 2026-12-24 (signoff sim with the variant schematic as `core`, not committed).

## Mirror through the ports

The mirror bench (`benches/core_mirror.sp`) measures P2 through the ports, because an extracted netlist renumbers its devices. A first .op finds XO's level. XI is then held at 0 V by a source, which turns XMN off, and XO at that level by a second source. P2's output leaves through the cascode into the XO source and, through the bias resistor, into the XI source. The figure is their sum over 22 times IREF, and it also holds what the loop leaves in P1 at rest.

`tests/test_core.py` runs the bench on the schematic at tt and adds the currents of the 22 P2 devices. The port figure was -0.073% against -0.073% from the devices, within the 0.05 points that the test allows, with 2.50 uA in the XI source and 217.34 uA in the XO source. A doubled sum, either source taken with the wrong sign and the figure's sign reversed each fall outside the tolerance, and the test holds that they do.

Without mismatch, before the repair of the loop, the port figure was +0.36% at tt, +0.22% at ss and +0.67% at ff (signoff sim on 2026-12-24, the review's figures within 0.01 points), because P1 carried 10.05 uA. With 40 samples at ff it reached 3.52%. `make mc` runs the bench with 300 samples at tt, ss and ff. In the run of 2026-12-24, on the repaired core:

| Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| tt | -0.03% | 0.78% | -2.37% | 2.31% |
| ss | 0.07% | 0.66% | -1.91% | 2.04% |
| ff | -0.02% | 0.91% | -2.75% | 2.72% |

The run of `make mc` on the first schematic with the figure read from the devices, P2 over P1, gave -2.62 to 2.37% at ff. The port figure is wider by the mismatch of the loop's sinks and copies.

Before the cascode XPK, P2's drain sat at XO, and the mean was 0.48 to 0.74% with either Pierce size tried (80/0.15 and 440/0.25 um). With a sigma of 0.84% at ff, mean + 3 sigma reached 3.25% and missed the row's 3% (make mc on 2026-12-23, both sizes). A wider follower (80/1 um in place of 20/1 um) took only 0.07 points off that mean. The cascode was then sized in probe runs, not committed. In an .op run, 200/0.5 um in the n-well of VDDA left P2 in triode, with XMN at 181 uA at tt. With 300 samples at ff, 800/0.25 um in its own well overshot to a mean of -0.87% (-3.35% at mean - 3 sigma) and 1600/0.25 um to -0.79%. 800/0.15 um in its own well centres the mean within 0.13 points at tt, ss and ff.

## Finger counts

Extraction gives one device per finger, and ngspice evaluates each. The wide devices therefore take the fewest fingers that the latch-up limit allows (27.445 um at the most, section Latch-up limit of the README) with a finger width on the 5 nm grid. P1 and every P2 copy keep one count.

| Device | Size | Fingers, first schematic | Fingers now | Finger width |
|---|---|---|---|---|
| XMN | 440/0.25 um | 88 | 20 | 22 um |
| XPK | 800/0.15 um | 160 | 32 | 25 um |
| XMF | 80/1 um | 16 | 4 | 20 um |
| XP1 and each XP2 copy | 24/3 um | 6 | 1 | 24 um |

The five devices held 402 fingers and now hold 79. `mirror()` accepts a 24 um finger in the common-centroid pattern of `mirror_bias_24x3`. Every new count lies in another model bin than the old one, so both benches that the counts touch were run on the repaired schematic with the old counts and with the new ones (signoff sim on 2026-12-24):

| Figure | Old counts | New counts | Change |
|---|---|---|---|
| least Rneg at ss, 9.5 uA | 410.72 Ohm | 414.87 Ohm | +1.0% |
| least Rneg at ss, 10.5 uA | 448.38 Ohm | 452.90 Ohm | +1.0% |
| port figure at ff, 300 samples, mean - 3 sigma | -2.72% | -2.75% | 0.03 points |
| port figure at ff, 300 samples, mean + 3 sigma | 2.64% | 2.72% | 0.08 points |

Rneg rose, and the bounds of the port figure moved by 0.08 points at the most, within the 0.2 points that a count may cost. The new counts are taken.

## Sizing of the Pierce nfet

`make gmid` writes gm/ID, ID/W, gds/ID and Cgg/W tables of nfet_01v8 at L = 0.15, 0.25, 0.5 and 1 um at tt, ss and ff into `build/gmid/`. For each L it runs the rneg bench at ss on the block over a ladder of widths in fingers of 5 um, a quarter octave apart. The ladder runs from the width at which the ss table's gm/ID has fallen to 90% of its weak-inversion value down to a 32nd of it. The proposal is the width of the largest Rneg on the ladder, and it must lie inside the ladder. Every width tried is written to `build/gmid/ladder.csv`. The script then runs the proposal with every finger cut to a third. In the run of 2026-12-24, on the schematic before the core repair:

| L | W, fingers | gm/ID at 209 uA, ss | Rneg at ss | W/3 | Rneg at ss, W/3 |
|---|---|---|---|---|---|
| 0.15 um | 465 um, 93 | 16.29 | 372.08 Ohm | 154.845 um | 367.67 Ohm |
| 0.25 um | 440 um, 88 | 17.22 | 411.11 Ohm | 146.52 um | 392.05 Ohm |
| 0.5 um | 580 um, 116 | 17.07 | 403.23 Ohm | 193.14 um | 373.34 Ohm |
| 1 um | 565 um, 113 | 16.35 | 373.77 Ohm | 188.145 um | 327.51 Ohm |

The run of 2026-12-23, before the cascode, the buffer and the loop change, chose the same size at every length.

The block uses 440/0.25 um, the largest Rneg at ss, drawn since the core repair in 20 fingers of 22 um (section Finger counts), which gave 1.0% more Rneg at ss than 88 fingers. The ladder still steps in fingers of 5 um and was not run again on the repaired core. The optimum is flat. At L = 0.25 um every width from 310 to 620 um lies within 0.5% of it, because past that range the gate capacitance on XI costs more than the gm gains. The first proposal rule of the script took the 90% point itself. It picked 1476/0.25 um at 395.66 Ohm, and the third of each of its proposals did as well or better, so the ladder replaced it.

## Planted fault

`tests/faults/pierce_w_third.patch` cuts each of the 20 fingers of XMN to a third, 7.335 um on the 5 nm grid and 146.7 um in all, and the fault's entry rebuilds the block, so the cut is drawn and extracted. On the schematic the row rneg did not catch it. In `signoff run signoff/xosc.toml` on 2026-12-24, before the block was laid out, the faulted block gave 399.50 Ohm at ss and 9.5 uA against 414.87 Ohm of the design. On the extracted block it gave 343.78 Ohm at ss and code 31 against 355.49 Ohm, again above the 300 Ohm limit, in the sign-off of 2026-12-24 without the shunt to ground, and it stands in pending row xosc:faults:pierce_w_third (section Rows on the extracted block). At this size the nfet is in moderate inversion (gm/ID of 17.4 at ss), and a third of the width loses little gm at the same current, as the plan expects of the cut. The nfet is not resized to catch the fault. The first schematic's 80/0.15 um nfet in 16 fingers caught the same cut with 290.43 Ohm.

## Crystal

`tests/cases/crystal/xtal16.spice` states the crystal as a motional branch, taken from the 3.2 x 2.5 mm SMD class of 16 MHz fundamental parts: ESR 60 Ohm, C0 3 pF and Cm 5 fF (the class spans 3 to 7 fF), with Lm of 19.79 mH for series resonance at 16 MHz. The low-Q copy divides Lm and multiplies Cm by 100. `isoplate/crystal.py` reads the file, and `tests/test_crystal.py` checks the resonance, the Q of 33,157 and 332, and refuses a missing or garbled value.
