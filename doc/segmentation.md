# Segmentation of the MIM array

`mim_array()` splits one capm area into strips of one width. Each strip is a cap_mim_m3_1 on a shared met3 bottom plate, and its top plate is reached by a met4 strap over one via3 column along its length. The straps run to a met4 bus at one end of the strips, and the bottom plate runs out as a met3 bar at the other end. An end dummy with both plates on VSS sits at each side of the row.

The study cells hold 1099.89 um² of capm in 5, 10 and 15 strips of 6.6 um (33.33, 16.665 and 11.11 um long). The bus is 16 um wide and the bar 4 um. They are signed off in `signoff/primitives.toml` as `mim_split5`, `mim_split10` and `mim_split15`, extracted with `parasitics = "rc"`.

## Rs and C against segment count

Rs is Re(Z) at 100 MHz from the top plate, with the bottom plate and the dummies grounded (segments bench). C is the current returned through the bottom plate over omega at 16 MHz, so wiring to the substrate and to the dummies is not counted (mim bench). The figures below come from `make signoff` on 2026-12-23, at tt.

| Strips | Strip length (um) | C (pF) | Rs (Ohm) | Density (fF/um²) | Comb-capacitor study, Table II: Rs (Ohm) |
|---|---|---|---|---|---|
| 5 | 33.33 | 2.289 | 0.510 | | 0.91 (C1) |
| 10 | 16.665 | 2.302 | 0.171 | | 0.37 (C2) |
| 15 | 11.11 | 2.315 | 0.128 | 0.511 | 0.24 (C3) |

Rs falls strictly, and Rs of 5 strips over Rs of 15 strips is 3.98 at tt, 3.98 at ss and 3.99 at ff. "High frequency characterization and simulation of 3D damascene MIM capacitors" (Section V.A, Table II) reports 3.8 for its combs of 2.16 pF. Our C rises by 1.1% from 5 to 15 strips, because each strip adds strap coupling at its ends, while the study's C stays at 2.16 pF. The extracted resistances do not change with the res corner, because Magic writes fixed resistors. The ratio moves only through the parasitic capacitance across the port.

Note that Magic extracts each capm device as one lumped capacitor, with both terminals tied to the centre of the plate. The extracted Rs of a strip is therefore the strap from the bus down to the middle of the strip. A plate that draws its current evenly along the strap sees a third of the strap's length, not a half, so Rs from the extraction is about 1.6 times the distributed value. `tests/test_segments.py` checks the 5-strip figure by hand. Sheet resistance times length over width, with 47 mOhm per square of met4 and a 0.33 um strap, gives 0.489 Ohm from bus to centre against 0.510 Ohm extracted, and 0.316 Ohm for the distributed plate.

## Bus width

The strap resistance per strip scales with its length, so it falls as 1/N² for the array. The bus adds a term that grows with the width of the array, and a narrow bus hides the trend. The table comes from `make mim-study` on 2026-12-23, at tt. The bar is the met3 bottom-plate bar.

| Bus, bar (um) | Rs, 5 strips (Ohm) | Rs, 10 strips (Ohm) | Rs, 15 strips (Ohm) | 5 over 15 | Density, 15 strips (fF/um²) |
|---|---|---|---|---|---|
| 1, 1 | 0.658 | 0.478 | 0.581 | 1.13 | 1.114 |
| 4, 1 | 0.543 | 0.235 | 0.225 | 2.41 | 0.931 |
| 8, 4 | 0.520 | 0.192 | 0.158 | 3.28 | 0.673 |
| 16, 4 | 0.510 | 0.171 | 0.128 | 3.98 | 0.511 |
| 24, 4 | 0.506 | 0.164 | 0.117 | 4.33 | 0.412 |

At 1 um, Rs of 15 strips is higher than that of 10. We use 16 um, the narrowest bus in the table that holds the study's ratio of 3.8.

## Formula error against strap coverage

The formula is the kit model in area-plus-perimeter form, C = Ca A + (Ca dW / 2) P + Ca dW², with Ca and dW read from the kit's capacitor parameters at each cap corner (2.0 fF/um² and 0.15 um typical, 2.23 and 0.245 high, 1.78 and 0.055 low). For a 10 x 10 um plate it gives 206.05 fF at tt, which ngspice reproduces on the kit device alone in `tests/test_mim.py`. The xschem symbol's 0.19 fF/um would give 207.6 fF.

Magic counts met4 to met3 coupling under the top-plate metal, although the capm plate shields it in silicon. The error therefore grows with the share of the capm under met4. The table comes from `make mim-study` on 2026-12-23, on a 10 x 10 um unit with 1 um bus and bar.

| Straps | met4 over capm | Error at tt | Error at ss | Error at ff |
|---|---|---|---|---|
| 1 | 3.2% | +0.77% | +0.68% | +0.89% |
| 2 | 6.4% | +1.63% | +1.43% | +1.86% |
| 4 | 12.9% | +2.94% | +2.59% | +3.37% |
| 8 | 25.8% | +4.71% | +4.15% | +5.39% |
| full plate | 93.1% | +4.48% | +3.94% | +5.13% |

Four straps already break the 3% row at ff, so every signed-off cell uses one strap per segment. `mim_array` now refuses four or eight straps on 10 um and the whole plate (see Size limits), and the study draws these plates with the generator's drawing without its size limits.

## Size limits

A lone unit's error grows as it shrinks, because the 0.33 um strap covers a larger share of a narrow plate. Arrays add two terms that a lone unit lacks. The top-plate bus runs along the whole row 0.36 um beyond the edge of the bottom plate, and in an array of several rows the straps of the upper rows cross the gaps between rows over the shared bottom plate. Both terms are wiring capacitance between the plates, and both grow against the capm area as the segments shrink and as the space between them widens.

The tables come from `make mim-sizes` on 2026-12-23. The first holds lone units without dummies, drawn by the generator whether it accepts them or not, and the same plates drawn with one via3 at the bus end, whose strap leaves the plate at once. The second holds arrays of square segments drawn at 4 um, which the generator refuses, and at 5 um, the least size.

| W x L (um) | mim_array | met4 over capm | Error at tt | Error at ss | Error at ff | End via: met4 over capm | End via: error at ff |
|---|---|---|---|---|---|---|---|
| 1 x 1 | refuses | 28.5% | +4.38% | +3.35% | +5.85% | 13.4% | +3.88% |
| 2 x 2 | refuses | 14.6% | +2.76% | +2.27% | +3.40% | 3.3% | +1.27% |
| 3 x 3 | refuses | 10.5% | +2.17% | +1.83% | +2.59% | 1.5% | +0.63% |
| 4 x 4 | refuses | 7.8% | +1.70% | +1.45% | +2.00% | 0.8% | +0.37% |
| 4.995 x 4.995 | refuses | 6.4% | +1.45% | +1.25% | +1.69% | 0.5% | +0.25% |
| 5 x 5 | accepts | 6.4% | +1.44% | +1.25% | +1.68% | 0.5% | +0.25% |
| 6 x 6 | accepts | 5.3% | +1.22% | +1.06% | +1.41% | 0.4% | +0.18% |
| 8 x 8 | accepts | 4.0% | +0.95% | +0.83% | +1.09% | 0.2% | +0.10% |
| 10 x 10 | accepts | 3.2% | +0.77% | +0.68% | +0.89% | 0.1% | +0.07% |
| 14.3 x 14.3 | accepts | 2.3% | +0.56% | +0.49% | +0.63% | 0.1% | +0.03% |
| 20 x 20 | accepts | 1.6% | +0.40% | +0.36% | +0.45% | 0.0% | +0.02% |
| 30 x 30 | accepts | 1.1% | +0.27% | +0.24% | +0.30% | 0.0% | +0.01% |
| 5 x 30 | accepts | 6.5% | +1.43% | +1.26% | +1.64% | 0.1% | +0.04% |
| 30 x 5 | accepts | 1.1% | +0.27% | +0.24% | +0.31% | 0.1% | +0.04% |
| 7.15 x 14.3 | accepts | 4.6% | +1.05% | +0.93% | +1.21% | 0.1% | +0.06% |

| Segments | 4 um, refused: error at ff | 5 um: error at tt | 5 um: error at ss | 5 um: error at ff |
|---|---|---|---|---|
| 1 x 8, end dummies | +3.08% | +2.14% | +1.85% | +2.50% |
| 1 x 8, end dummies, space 2.5 um | +3.27% | +2.25% | +1.95% | +2.63% |
| 1 x 16, end dummies, space 2.5 um | +3.36% | +2.31% | +2.00% | +2.69% |
| 1 x 32, end dummies, space 2.5 um | +3.41% | +2.34% | +2.02% | +2.73% |
| 3 x 4, dummy ring | +2.91% | +1.96% | +1.70% | +2.29% |
| 3 x 4, dummy ring, space 2.5 um | +3.34% | +2.20% | +1.90% | +2.57% |
| 6 x 6, dummy ring, space 2.5 um | +3.45% | +2.24% | +1.94% | +2.62% |
| 3 x 4, dummy ring, 30 um bus | +2.95% | +1.99% | +1.72% | +2.32% |
| 3 x 4, dummy ring, 3 straps per segment, 16 um bus | +2.97% | +2.03% | +1.78% | +2.34% |
| 1 x 4, end dummies, 4 straps per segment | +2.92% | +2.10% | +1.84% | +2.41% |

The end via cuts the lone 5 um unit's error at ff from 1.68% to 0.25%, and it would lower the least size. It was measured and not taken, for two reasons. First, the strap along the plate is what the Rs rows measure on the split cells, so their figures would change unless the drawing switched by size. Second, in silicon a single via makes the current cross the capm top plate, whose resistance Magic does not extract. The extraction would then look better while the silicon got worse. Arrays were not drawn with the end via.

The generator therefore keeps the strap along the plate and refuses three things. It refuses a segment narrower than 5 um per strap or shorter than 5 um, and a space between segments above 2.5 um. It also refuses straps over the whole plate, which miss the row at every size. Each refusal is a `ValueError` that names the mim_formula row and its 3%. The worst array at the least size is the longest row at the widest space, and its error rises with the row: 2.63% at ff for 8 segments, 2.69% for 16 and 2.73% for 32. Fitting a + b/N to the last two gives 2.77% for an endless row. Rows of 4 um segments reach 3.08% at ff at the least space, although a lone 4 um unit is 2.00%. So the limit is set by the arrays, not by the lone unit. The 14.3 um unit of the load bank and its half unit of 7.15 x 14.3 um stay accepted.

In `make signoff` on 2026-12-23, with `mim_5x5` and `mim_5x30` added, the worst error over the seven MIM cells was 1.52% at tt, 1.34% at ss and 1.75% at ff, each in `mim_split15`, whose short strips carry the most strap ends for their area. `mim_5x5` was 1.44%, 1.25% and 1.68%, and `mim_5x30` was 1.43%, 1.26% and 1.64%. The 3 x 3 array of 14.3 um units in its dummy ring was 0.64% high at tt. `tests/test_mim.py` compares the share of met4 over capm of the 5 um unit by hand, 0.33 x 4.865 / 25 = 6.42%, with the share on its GDS.

## Density

The 15-strip array holds 0.511 fF/um² at tt, 0.582 at ss and 0.446 at ff, dummies and buses included (`make signoff`, 2026-12-23). The stretch row asks for 1.8 fF/um² at every corner, and it is out of reach. At cap low these strips give 1.804 fF per um² of capm, so 1.8 needs 99.8% of the footprint under capm. The least legal spacing between strips on one bottom plate is 0.84 um (capm.2a), which alone leaves 89% for 6.6 um strips, before the enclosure, the buses and the dummies. The densest bus of the study (1 um) reached 1.11 fF/um² at tt, and there Rs no longer falls. The row stays open in the pending list with its best figure.
