# Matched current mirrors

The mirrors of release 2 are built from equal unit devices, all drawn by `mos()` in one orientation and placed on a pattern from `place.py`. Unit A is the reference and is diode-connected, unit B drives the output. `mirror.py` draws the units, ties the dummies, joins the sources, closes one guard ring around the array and routes IN and OUT. The three cells asked for and one more bias mirror from the size study below are signed off in `signoff/matched.toml`.

| Cell | Pattern | Unit | A : B |
|---|---|---|---|
| `mirror_cc` | common centroid, two rows (AB over BA) | nfet_01v8 2/16 um | 2 : 2 |
| `mirror_id` | interdigitated, one row (ABAB) | nfet_01v8 2/16 um | 2 : 2 |
| `mirror_bias` | common centroid, 5 x 5 places | pfet_01v8 16/2 um in 4 fingers | 1 : 22 |
| `mirror_bias_24x3` | common centroid, 5 x 5 places | pfet_01v8 24/3 um in 6 fingers | 1 : 22 |

`mirror_bias` is the oscillator's bias mirror as planned: P1 of 16/2 um in 4 fingers of 4 um, and P2 of 22 copies of P1 (88 fingers). The nfet unit of 2/16 um was chosen on schematic Monte Carlo probe runs at 10 uA on 2026-12-23, which were not committed. Units of 2/8, 4/4 and 3/12 um gave sigmas of 0.43, 0.97 and 0.29% at tt, and 2/16 um gave 0.22%, because the long channel keeps the unit in strong inversion (gm/ID of 3.1 per volt).

## Patterns

The patterns below are printed by `print(pattern)`, top row first, with `-` for a dummy.

```
common_centroid(2, 2, rows=2)   interdigitated(2, 2)   common_centroid(1, 22)
----                            ------                 -------
-BA-                            -ABAB-                 --BBBB-
-AB-                            ------                 -BBBBB-
----                                                   -BBABB-
                                                       -BBBBB-
                                                       -BBBB--
                                                       -------
```

`common_centroid(a, b)` takes the places from the centre outwards in point-symmetric pairs. The device with an odd count takes the centre place, so the two counts cannot both be odd. With unequal counts the smaller device takes the innermost pairs, which puts the reference of a 1:N mirror at the centre. With equal counts the pairs go to A and B in turn, which gives the cross-coupled form on two rows and ABBA on one. Places left over go to dummies at the outer corners, like the two corners of the 5 x 5 core above. `interdigitated(a, b)` repeats one sequence on every row and spreads the smaller device evenly through the larger one. Its centroids lie one unit pitch apart, so that pattern is matched by symmetry, not by centroid.

Both close the core with a ring of dummies, a dummy at each end of every row and a dummy row above and below. Every active unit therefore has a unit or a dummy on all four sides. The pattern returns each unit's column and row, and centroids are computed from these alone. `tests/test_place.py` checks the coinciding centroids and the closed ring over 432 common-centroid patterns.

## Layout

Each row of units stands on a met1 source bus, 1 um high, that runs under the source rails of every unit in the row. Under each bus but the bottom one runs a tap strip of the ring's kind (p-tap for nfets, n-tap in the ring's n-well for pfets), with licon and li1 along it and no metal, joined to the ring at both ends. The bottom row stands on the ring itself. This keeps every diffusion within the 15 um latch-up distance of a tap contact, which a ring alone cannot do around the 57 um high bias mirror, and `mirror()` refuses a layout where it fails. The source buses meet a 2 um strap from met1 to met3 at each end of the rows, and S is labelled on the left strap.

A dummy's gate pad and drain rail are joined to its first source strip on met1, so gate, source and drain sit on S, and LVS drops it as a shorted device. The gates of each run of active units in a row are joined on li1 across the gaps. Each active unit's gate pad is carried up on met1 past its drain rail, where the router can reach it. The router then joins the reference drains and one gate of each run on IN, and the output drains on OUT. Unit pitches and the array's origin are whole multiples of the routing pitch (0.63 um), so every unit meets the tracks alike. IN and OUT are labelled on the drain rail of the first reference and first output unit. B is the ring.

`make` writes a picture of each mirror from KLayout to `build/doc/mirror_cc.png`, `mirror_id.png`, `mirror_bias.png` and `mirror_bias_24x3.png` (`scripts/picture.py`). They are not committed.

| Cell | Size (um) | Routed vias | Routed wire (um) | Wiring C (fF) |
|---|---|---|---|---|
| `mirror_cc` | 75.9 x 24.8 | 6 | 68.7 | 128.2 |
| `mirror_id` | 111.2 x 18.5 | 4 | 89.5 | 141.6 |
| `mirror_bias` | 80.3 x 57.1 | 35 | 274.7 | 929.5 |
| `mirror_bias_24x3` | 155.1 x 57.1 | 37 | 332.0 | 1722.9 |

The sizes and wiring C come from `signoff run signoff/matched.toml` on 2026-12-23, and the routing figures from `structures.mirror_structure()` in the same session. No tear-up was needed in any of them.

## Monte Carlo figures

The mirror bench (`benches/mirror.sp`) feeds each mirror 10 uA and prints the error of the output current from the drawn ratio, in %. The nfet mirrors' outputs are held at half the supply. The bias mirrors' outputs are held at the drain of a diode-connected nfet of 80/0.5 um in 16 fingers that carries P2's 220 uA, which is the Pierce drain's DC level (0.706 V at tt, 0.681 V at ss and 0.726 V at ff). That nfet is the size planned for the Pierce device, and the gm/ID sizing has not chosen it yet. The mirrors are extracted with wiring resistance.

The figures below are from `signoff sim signoff/matched.toml mirror --corner C --samples 40` on 2026-12-23, on the extracted netlists, with signoff's fixed seeds. The tt figures equal those of `signoff run signoff/matched.toml` on the same day, which checks mean plus and minus three sigma against ±3% at tt. Mean and sigma are taken from the two values of each row, mean minus and plus three sigma.

| Mirror | Corner | Mean (%) | Sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) |
|---|---|---|---|---|---|
| `mirror_cc` | tt | -0.27 | 0.23 | -0.95 | 0.41 |
| `mirror_cc` | ss | -0.71 | 0.18 | -1.24 | -0.18 |
| `mirror_cc` | ff | -0.11 | 0.28 | -0.96 | 0.73 |
| `mirror_id` | tt | -0.30 | 0.16 | -0.80 | 0.19 |
| `mirror_id` | ss | -0.73 | 0.13 | -1.12 | -0.35 |
| `mirror_id` | ff | -0.15 | 0.20 | -0.76 | 0.46 |
| `mirror_bias` | tt | -0.09 | 1.24 | -3.82 | 3.64 |
| `mirror_bias` | ss | -0.18 | 1.04 | -3.31 | 2.96 |
| `mirror_bias` | ff | 0.05 | 1.45 | -4.32 | 4.40 |
| `mirror_bias_24x3` | tt | 0.08 | 0.56 | -1.61 | 1.77 |
| `mirror_bias_24x3` | ss | 0.00 | 0.48 | -1.43 | 1.44 |
| `mirror_bias_24x3` | ff | 0.18 | 0.66 | -1.79 | 2.15 |

- Both nfet mirrors meet their rows at every corner, and stay within the goal of ±1.5%. The least margin to the goal is 0.26 points, for `mirror_cc` at ss (-1.24%). Their mean at ss is -0.7%, because the output sits at 0.81 V while the diode sits at 1.25 V.
- `mirror_bias` misses ±3% at tt and ff. It is recorded in a stretch row of the matched configuration, and the block's row mirror_3sigma stays open in `signoff/pending` with this figure.
- `mirror_bias_24x3` meets ±3% at every corner (2.15% at ff), but not the goal of ±1.5%.
- The means of the bias mirrors stay within 0.2%, so the source wiring of P2's 220 uA costs no visible error.

A sigma from 40 samples is itself uncertain by about 11%. In a probe run of 200 samples at tt (`signoff sim ... --samples 200`, not committed), the sigmas were 0.228% (`mirror_cc`), 0.193% (`mirror_id`) and 1.06% (`mirror_bias`).

## Pelgrom check

`make pelgrom` (`isoplate/pelgrom.py`) computes the sigma of each mirror's ratio error by hand, as gm/ID times the sigma of the threshold difference between the two sides. The threshold slope of each device comes from the kit's mismatch parameters, divided by the square root of the gate area of a whole side. The model library that signoff loads scales the nfet's threshold draw by a size factor (1.084 at 2/16 um), which is read from the kit. It draws the threshold alone, so the toxe, voff and nfactor slopes are left out. gm/ID of the reference unit comes from one .op run of the bench at tt on the schematics, without mismatch. The Monte Carlo sigma is read from the last matched sign-off report.

| Mirror | gm/ID (1/V) | Threshold difference (mV) | Pelgrom sigma (%) | Monte Carlo sigma (%) | Ratio |
|---|---|---|---|---|---|
| `mirror_cc` | 3.08 | 0.643 | 0.198 | 0.227 | 0.87 |
| `mirror_id` | 3.08 | 0.643 | 0.198 | 0.164 | 1.21 |
| `mirror_bias` | 9.63 | 1.059 | 1.019 | 1.244 | 0.82 |
| `mirror_bias_24x3` | 9.59 | 0.706 | 0.677 | 0.564 | 1.20 |

These figures are from `make pelgrom` on 2026-12-23, against the report of `signoff run signoff/matched.toml` of the same day. `tests/test_pelgrom.py` fails when the Pelgrom sigma of `mirror_cc` and its Monte Carlo sigma differ by more than the band of 0.6 to 1.6, which a factor of 2 falls outside. Against the 200-sample run the ratios are 0.87, 1.03 and 0.96. `mirror_cc` stays 13% above the Pelgrom figure there, while `mirror_id`, of the same units, agrees. That difference is not explained yet.

## Bias mirror size study

`make mirror-study` (`scripts/mirror_study.py`) runs the schematic Monte Carlo of the bias mirror for eight sizes of P1, with P2 always 22 copies of P1, at tt, ss and ff over 40 samples. It also prints VSG of P1 at 10.5 uA at ss (1.62 V, 125 C), which must stay at or below 1.17 V to leave the IREF pin 0.45 V. In its run on 2026-12-23 the worst corner was ff for every size.

| P1 W/L (um), fingers | Worst of mean ± 3 sigma (%) | VSG at ss (V) | Within ±3% | Within ±1.5% | Gate area |
|---|---|---|---|---|---|
| 16/2, 4 (`mirror_bias`) | 4.32 | 1.085 | no | no | 1 x |
| 16/4, 4 | 2.00 | 1.192 | yes, VSG too high | no | 2 x |
| 32/2, 8 | 3.84 | 1.007 | no | no | 2 x |
| 24/3, 6 (`mirror_bias_24x3`) | 2.33 | 1.089 | yes | no | 2.25 x |
| 32/4, 8 | 1.81 | 1.090 | yes | no | 4 x |
| 64/4, 16 | 1.31 | 1.012 | yes | yes, narrowly | 8 x |
| 48/6, 12 | 1.16 | 1.098 | yes | yes | 9 x |
| 64/8, 16 | 0.87 | 1.102 | yes | yes | 16 x |

At a fixed W/L, VSG stays near 1.09 V and sigma falls with the square root of the gate area, as Pelgrom predicts. A longer P1 alone (16/4 um) meets ±3% but takes the IREF pin below its compliance, and a wider one alone (32/2 um) barely helps, because gm/ID rises with it. P1 of 24/3 um in 6 fingers is the smallest tested size that meets ±3% with the pin's headroom, and its layout meets ±3% at every corner in the table above. The goal of ±1.5% needs 9 to 16 times the planned gate area. P2 stays in saturation at every size, with 0.66 to 0.79 V of VSD beyond VDsat at ss in a single-sample probe.

## Geometric check

`isoplate/check.py` reads a GDS and nothing else. KLayout's netlist extraction traces the nets from the drawn layers and the port labels, and finds the MOS fingers (gate on diffusion) and the MIM plates (capm over met3). A MOS unit is one piece of joined diffusion with its fingers, and a MIM unit is one capm plate. A unit whose terminals all sit on one net is a dummy. The others are grouped by the nets they connect to. A MOS unit is named by its drain and gate nets, with the source taken as the one net that the diffusions of every active unit share. A MIM unit is named by its top-plate net and by its bottom plate, either a labelled net or the gate nets of the switches on it. Every centroid is weighted by gate or plate area, which is what a linear gradient of the unit's parameter sees.

The check fails on any of these:

- a common-centroid structure whose group centroids lie more than one grid step (5 nm) apart, or an interdigitated one that the mirror about its vertical centre line does not map onto itself, each group onto itself or onto the other
- an active unit without a unit or dummy on one of its four sides, on the array of columns and rows that the unit centres make
- a unit turned or mirrored against the units of the same drawing, from its diffusion, poly and contacts and the side of its source strips (MOS) or its plate, via3 and via2 tab (MIM)
- an nfet outside a closed p-tap ring, a pfet outside a closed n-tap ring, or a MIM unit outside a closed p-tap ring

It also prints every group's centroid in nm, the distance of every pair, and the gradient residual of every pair at 1 ppm/um. The residual is largest along the line between the two centroids, so it is that distance in um times the gradient. A missing, empty or garbled GDS, or one without units, stops the check with an error.

`make check-layout` runs it on the four mirrors and the bank and writes a report of each to `build/check/`. In the run on 2026-12-23 on the layouts of this commit every structure passed:

| Cell | Units (active, dummies) | Groups | Worst centroid distance | Rings |
|---|---|---|---|---|
| `mirror_cc` | 4, 12 on 4 x 4 | IN, OUT | 0.0 nm | one p-tap ring, 16 gates |
| `mirror_id` | 4, 14 on 6 x 3 | IN, OUT, mirror images of each other | 17,640 nm (one unit pitch) | one p-tap ring, 18 gates |
| `mirror_bias` | 23, 26 on 7 x 7 | IN, OUT | 0.0 nm | one n-tap ring, 196 gates |
| `mirror_bias_24x3` | 23, 26 on 7 x 7 | IN, OUT | 0.0 nm | one n-tap ring, 294 gates |
| `bank` | 92, 48 on 14 x 10 | fixed and bits 0 to 4 of XI and XO | 0.0 nm over all 12 groups | outer p-tap ring around 140 plates and 64 switch fingers, four switch rings and four n-tap rings |

`tests/test_check.py` builds the same cells and checks that each passes. It also plants one fault at a time, and each must fail with its own message alone: the ring's tap removed from `mirror_cc`, one dummy beside an active unit removed, an A unit moved one place on a spare dummy column, and an active unit mirrored about its own centre line (first and last in the pattern). An interdigitated pattern of 1 : 2 (ABB) fails the symmetry test. The hand calculations are the centroid of `mirror_cc` from its unit pitches (17.64 by 6.3 um) and that of a group of a 10 x 10 um plate and a 10 x 5 um plate, 11.667 by 4.167 um with the area weights against 15 by 3.75 um without.

The ring test is that each device lies in a closed ring of the right tap that is its own. For a MOS device or a resistor body that is the innermost such ring, and its opening may hold no other tap, so a switch of the bank with its own ring deleted fails inside the bank's ring. For a MIM unit it is the innermost closed p-tap ring, which may hold, besides MIM units, only rings of MOS devices with a source or drain on a plate net that touches no tap (the switches, with the bias pfets and their divider in the same rings). A block's ring around the bank, the core and the buffer is therefore no unit's own ring. A second ring drawn around the bank alone holds the same things and still stands in for the bank's ring; `tests/test_check.py` keeps that case as an expected failure. The tap distance is left to the latch-up rules in signoff's DRC, and the check does not look for contacts on a ring's tap, which the same rules measure from.

## Planted faults

| Fault | Patch | Configuration | Caught by |
|---|---|---|---|
| guard ring deleted | `tests/faults/guard_ring_deleted.patch`: the ring of every mirror loses its tap and implant | `matched` | `make check-layout` |
| guard ring deleted | `tests/faults/bank_ring_deleted.patch`: the ring around the bank loses its tap and implant | `xosc` | `make check-layout` |
| one unit removed | `tests/faults/unit_removed.patch`: one fixed XO unit becomes a dummy | `xosc` | `spec:c1c2_match` |
| MSB miswired | `tests/faults/msb_miswired.patch`: TRIM4 drives the bit-3 units and TRIM3 the bit-4 units | `xosc` | `spec:load_dnl` |

The two bank patches on the description rebuild the bank's layout and schematic with `make bank-schematic`, so LVS passes under them and only the load rows can catch them. In `signoff run signoff/xosc.toml --only faults` on 2026-12-23, the removed unit gave C1 against C2 of 6.58 to 6.69% (0.5% allowed) and the miswired MSB a DNL of 15.85 to 15.87 LSB (0.5 LSB allowed) over the five corners, and the bank without its ring failed the geometric check on its MIM units. `signoff run signoff/matched.toml --only faults` caught the deleted mirror rings. The Makefile puts the tree's own folder on the Python path, because the editable install in `.venv` points at the tree that made it and a copy with a planted fault would otherwise build from the clean sources.

## Open

- The oscillator's bias mirror takes P1 of 24/3 um, as `mirror_bias_24x3`, but in one finger of 24 um, because extraction gives a device per finger (note "Oscillator core", section Finger counts). The block's row mirror_3sigma stays open until the block is laid out.
