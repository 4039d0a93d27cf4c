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

Four straps already break the 3% row at ff, so every signed-off cell uses one strap per segment. In `make signoff` on 2026-12-23, the worst error over the five MIM cells was 1.52% at tt, 1.34% at ss and 1.75% at ff, each in `mim_split15`, whose short strips carry the most strap ends for their area. The 3 x 3 array of 14.3 um units in its dummy ring was 0.64% high at tt.

## Density

The 15-strip array holds 0.511 fF/um² at tt, 0.582 at ss and 0.446 at ff, dummies and buses included (`make signoff`, 2026-12-23). The stretch row asks for 1.8 fF/um² at every corner, and it is out of reach. At cap low these strips give 1.804 fF per um² of capm, so 1.8 needs 99.8% of the footprint under capm. The least legal spacing between strips on one bottom plate is 0.84 um (capm.2a), which alone leaves 89% for 6.6 um strips, before the enclosure, the buses and the dummies. The densest bus of the study (1 um) reached 1.11 fF/um² at tt, and there Rs no longer falls. The row stays open in the pending list with its best figure.
