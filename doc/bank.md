# Load bank

The load bank holds both load capacitors of the Pierce core, C1 on XI and C2 on XO, in one array of MIM units. Each side has 14 fixed units and 31 switched units in binary groups of 1, 2, 4, 8 and 16, trimmed by TRIM[4:0]. The unit is a 14.3 um square of cap_mim_m3_1, 417.6 fF by the kit's formula at the typical corner. The LSB of each side is two half units of 7.15 x 14.3 um placed point-symmetrically about the array's centre, so every group has an even number of pieces and can share the centre.

`isoplate/bank.py` holds the description as data: the array of labels below, the TRIM bit of each group, the unit size, the half-unit groups, and the switch, bias and divider sizes. `bank.bank()` draws the layout and writes the schematic from it, and `cells/bank_cell.py` writes `build/gds/bank.gds` and the schematic `cells/bank.spice`, which is committed and whose first line names its generator. The build checks only what it needs to draw, such as one side in each column-half, and asserts no centroid, so a patched description still builds. The centroids are checked in `tests/test_bank.py`.

| Port | Function |
|---|---|
| XI, XO | top plates of the two sides, met4, side by side at the left end of the channel |
| TRIM0 to TRIM4 | trim code, gates of the switches and bias pfets |
| VDDA | off-plate bias divider and the n-wells of the pfets |
| VSS | switch sources, fixed units' bottom plates, dummies and guard rings |

## Array

```
-- -- -- -- -- -- -- -- -- -- -- -- -- --
-- I4 I4 I3 IF -- I0 O0 -- OF O3 O4 O4 --
-- I4 I4 I3 IF IF I1 O1 OF OF O3 O4 O4 --
-- I4 I4 I3 IF IF I2 O2 OF OF O3 O4 O4 --
-- I4 I4 I3 IF IF I2 O2 OF OF O3 O4 O4 --
-- O4 O4 O3 OF OF O2 I2 IF IF I3 I4 I4 --
-- O4 O4 O3 OF OF O2 I2 IF IF I3 I4 I4 --
-- O4 O4 O3 OF OF O1 I1 IF IF I3 I4 I4 --
-- O4 O4 O3 OF -- O0 I0 -- IF I3 I4 I4 --
-- -- -- -- -- -- -- -- -- -- -- -- -- --
```

A label is the side (I for XI, O for XO) and the group (F fixed, 0 to 4 the bits), and `--` is a dummy with both plates on VSS. XI takes the top-left and bottom-right quadrants and XO the other two, so each side and each of its groups is point-symmetric about the centre, and the XO half is the mirror image of the XI half about the vertical axis. Every group of both sides therefore has its centroid on the array's centre, and `tests/test_bank.py` checks this to the 5 nm grid from the drawn capm boxes. A ring of 44 dummies closes the array, and each quadrant has one more dummy at the far end of a fixed column. All 92 active pieces are drawn alike: capm with one via3 column and met4 strap on its vertical centre line, and a bottom-plate tab above it.

The slot pitch is 15.78 um across and 16.09 um along the columns. Across, the 1.48 um gap keeps neighbouring bottom plates apart (capm.11 with capm.3). Along, the tab of 0.45 um that carries the via2 row adds to that gap. The bank measures 229.1 x 226.7 um, and the two halves of the array are 9.6 um apart.

## Top plates

The straps of each column-half run to the channel that divides the array, and every column-half holds units of one side. The channel carries two met4 lines 3.2 um wide. The upper line takes the top half (XI left of the axis, XO right), the lower line the bottom half (XO left, XI right). Each side must cross from one line to the other at the axis. XO stays on met4 and XI dips to a met3 bridge under it, which keeps 1.35 um from every capm. The crossing is the only place where the two sides are drawn differently.

Both lines leave the channel at its left end, which faces the core in the block's floorplan, XI on the upper line and XO on the lower one. The pins are 3.2 um squares centred at (-6.40, 1.85) and (-6.40, -1.85) um. Apart from the crossing the two lines are mirror images about the channel's centre line, so they reach the core as a pair of equal length and width. With XO at the right end, as the bank was first drawn, XO would need a route at least 232 um longer than XI to reach the core, about 3.4 Ohm of 3.2 um met4 beyond the bank's own 1.5 Ohm, against the budget of 3 Ohm (design review, finding 32). On the right each line ends at the edge of the strap of the last column, so no stub is left there.

## Switches and bottom plates

Each column-half's units are joined per group under the array. Every unit's tab drops through via2 to a met2 track, and the tracks of a column-half run under its units to the switch region above or below the array. A column-half holds up to four tracks. A switched track is 1.5 um wide for each unit on it, up to 6 um, so that its tab, its via2 row and its coupling to the dummy rows grow with its units as the plates do. The tracks of half units take the middle slots, over their narrower plates. The fixed units' tracks take the width of their slot and end on the switch ring, which is VSS.

Each switched track ends on the drain of its own nfet_01v8 switch, one finger of 2.7/0.15 um per unit (W/L 18 a unit) and 1.35 um for a half unit, so a group's switch is split between its two quadrants. The sources join the switch ring, whose bottom side is widened on met1 and tied by via stacks to the met3 sheet of the dummy ring. A group's pieces are not joined across the array, because that would take a bottom-plate route of about 200 um under the other units. Each quadrant's switch region is drawn once in the frame of the top-left quadrant and mirrored into place, so all four are alike when the description is symmetric.

An off bottom plate is biased near mid-supply. A pfet_01v8 of 0.42/16 um runs from the quadrant's MID node to each switched track, with its gate on the group's TRIM bit and its n-well on VDDA. It conducts when the switch is off and is off when the switch conducts, so with every group on (code 31) the bias draws only the divider's current. MID comes from two diode-connected pfets of 0.42/8 um in series from VDDA, one pair a quadrant. The pfets sit in an n-well ring above each switch ring. The router joins the gates to TRIM, the pfets to MID and VDDA, and the pfet drains to the tracks, and carries TRIM and VDDA to stubs that meet at the axis and to side wires that run under the dummy columns to the bottom regions. A p-tap guard ring around the whole bank is tied to the dummy sheet along both sides.

In schematic probe runs of one switched piece on 2026-12-23 (not committed), MID was 0.99 V at tt, 0.89 V at ss and 1.08 V at ff. The resistance seen from an off plate through the pfet to MID was 61 MOhm at tt and between 27 MOhm (fs) and 145 MOhm (sf), because the pfet works in weak inversion with its n-well on VDDA. That is far above the 24 kOhm of one unit at 16 MHz. With the n-well on MID the pfet would conduct harder, but its drain junction would then clamp a plate that swings more than a diode drop above MID.

## Figures

The load bench (`benches/load.sp`) drives each side alone at 16 MHz with the other side at AC ground, steps the code from 0 to 31 with alter, and writes C1 and C2 into `load.txt`. `isoplate/measure/load.py` turns the table into the figures of the load rows. The deck also prints the series resistance of each side at code 31 and the current from VDDA at code 31.

The figures are from `signoff run signoff/xosc.toml` on 2026-12-24, on the rc extraction of the bank with both pins at the left end.

| Corner | C at code 0 (pF) | C at code 31 (pF) | Worst DNL (LSB) | Worst C1 against C2 (%) | LSB (fF) | ESR at code 31 (Ohm) | Bias current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 6.572 | 18.971 | 0.300 | 0.019 | 400.0 | 8.32 | 0.006 |
| ss | 7.355 | 21.402 | 0.288 | 0.017 | 453.2 | 11.00 | 0.012 |
| ff | 5.826 | 16.685 | 0.318 | 0.021 | 350.3 | 6.89 | 0.003 |
| sf | 6.564 | 18.971 | 0.305 | 0.019 | 400.3 | 8.15 | 0.002 |
| fs | 6.575 | 18.970 | 0.296 | 0.019 | 399.9 | 8.52 | 0.015 |

C at code 0 is the greater side and C at code 31 the lesser, and the ESR is that of XI. Both sides rose at every step at every corner. Against the limits, code 0 has 8.1% in hand at ss (8 pF), code 31 has 4.3% at ff (16 pF), DNL 0.18 LSB at ff (0.5 LSB) and C1 against C2 0.48 points (0.5%). With XO at the right end, in the run of the same day before the move, the figures were the same to 1 fF and 0.01 Ohm but for C1 against C2, which was 0.022 to 0.027%, and the two lines now end alike at both ends. The bias draws at most 0.015 uA against its 2 uA.

- C1 against C2 meets the goal of 0.1% at every corner (0.021% at worst). What remains is the crossing in the channel, where XI runs on met3.
- DNL misses the goal of 0.2 LSB at every corner, and the worst step is always code 7 to 8. Two effects add up.
  - Each switched piece carries parasitic capacitance of its own besides that of its plates (switch drain, bias pfet, route and tab), and the small groups have more pieces per unit. An off piece's bottom plate to ground takes that much off its step. The bit weights at tt are 377.8, 391.3, 397.9, 404.4 and 404.0 fF a unit from bit 0 to bit 4, so bits 0 to 2 together fall short of bit 3 by 0.21 LSB.
  - Bits 0, 1 and 2 share one column in each quadrant, and the tracks of bits 1 and 2 run under the plates of bits 0 and 1. A coupling Cc between two bottom plates adds Cc to each group's step while the other is off, and nothing when both are on. In the table at tt, C at code 7 lies 36.5 fF below the sum of the three bit weights, which is the other 0.09 LSB.

  In `signoff sim signoff/xosc.toml load --corner tt` runs on 2026-12-23 (not committed), tracks of one width for every net gave 0.352 LSB, and the tracks that scale with their units give 0.300 LSB. Reversing the column of bits 0 to 2 (bit 2 next to the switches) moved weight from the coupling term to bit 2 and left 0.300 LSB. Moving each small group into a column of fixed units would remove the coupling, but its track would then run under the fixed plates, which adds about as much to its deficit. We did not close the gap to the goal in this issue.

The fixed part at tt is the code-0 capacitance, 6.57 pF, inside the window of 5.3 to 6.8 pF. By the formula the fixed units alone are 5.85 pF, and the rest is the off-state residue and wiring.

## Checks beside signoff

- Hand calculation. Code 31 by the formula at tt is 44 units of 417.6 fF and two half units of 211.0 fF, 18.80 pF a side. The extracted figure is 18.97 pF, 0.9% above, from the straps and wiring. `tests/test_bank.py` holds the extracted figure within 0 and 3% above the hand figure on both sides, which would catch a factor of 2 or a side that lost its units.
- Wiring resistance. `isoplate/measure/wiring.py` reads the rc netlist, injects the current at a port, draws it out at the device terminals in proportion to their capacitance or width, and prints P / I². `make bank-wiring` runs it on `signoff extract`. In `make bank-wiring` on 2026-12-24, on the netlist of `signoff extract signoff/matched.toml bank` with both pins at the left end, XI to its units is 1.53 Ohm, XO to its units 1.50 Ohm, and VSS to the switch sources 1.41 Ohm, each against the budget of 3 Ohm. The run before the move gave the same figures to 0.01 mOhm, because XO's wiring is its old wiring turned about the array's centre, and the trimmed ends carried no current. XI is 2.2% above XO because of the via3 and met3 of its crossing. The largest single path is 11.3 Ohm from XI to its furthest unit. The return figure stops at the switch sources. The tracks between the bottom plates and the switch drains are not counted in it. They sit in series with the switches and are part of the ESR above. `tests/test_wiring.py` compares the script with hand calculations on small networks and with an ngspice .op run on a mesh.
- `tests/test_bank.py` also checks that each side holds 14 fixed units and groups of 1 to 16 units, that every group's centroid lies on the centre, that the LSB halves are point-symmetric, that every unit has its via3 column on its centre line and its tab above it, that each switch is W/L 18 a unit on the TRIM bit of its group with a bias pfet beside it, that the XI and XO pins lie side by side at the left end and the channel lines are mirrored about its centre line apart from the crossing, that each line ends at its last strap on the right, and that the committed schematic equals the generated one.

- Geometric check. In `make check-layout` on 2026-12-24, `isoplate/check.py` read the bank's GDS, found 92 active plates and 48 dummies on 14 columns and 10 rows, and gave the twelve groups (fixed and bits 0 to 4 of each side, the bit groups named by the TRIM net on their switch gates) one centroid to 0.0 nm. Every active plate had a neighbour on all four sides, and every plate and switch lay inside a closed ring of its tap. The note "Matched current mirrors" gives the check and the bank's planted faults.

The bank passes DRC, LVS and extraction with wiring resistance in `signoff/matched.toml` and in `signoff/xosc.toml`. The block cell `xosc` has no layout or schematic yet, so every other row of the oscillator stays pending.
