# Poly resistor

The core needs linear resistors of 0.25 to 2 MOhm: the amplifier's bias from XO to XI, the buffer's self-bias and any large resistor of the amplitude loop. A long MOS device in those places conducts more when its source end is low and rectifies the swing, so `isoplate/res.py` draws the kit's 2 kOhm/sq poly resistor, sky130_fd_pr__res_xhigh_po_0p35, from layers.

## Drawing

`resistor(length, segments)` draws a chain of equal segments in series. Each segment is a vertical poly strip 0.35 um wide, with the resistor marker (66/13) over the body and one licon slot of 0.19 x 2.0 um at each head, so the poly reaches 2.08 um beyond the marker at each end. Neighbouring segments are 0.21 um apart and are joined head to head on li1, at the top and bottom in turn. One urpm, psdm and npc rectangle covers the whole chain. The ports P and N are met1 pads over the first segment's bottom head and the last segment's free head, and the body terminal B is left to a guard ring.

The marker ends at the front edge of each slot, which is where the kit measures l from. Magic takes 0.08 um at each end of the marker as contact and adds 0.16 um back when it writes l, so the extracted l equals the drawn segment length.

`segments_for(r_ohm, length)` gives the number of segments whose typical resistance is nearest a value, and `nominal(length, segments)` gives that resistance. `resistor` returns one schematic line per segment, with the model's own parameter l:

```
XR1_1 P r1_1 B sky130_fd_pr__res_xhigh_po_0p35 l=6.805
```

The generator refuses, with a `ValueError` that says which:

- a width other than 0.35 um;
- a segment shorter than 0.51 um or off the 5 nm grid;
- a resistance below one segment;
- a segment count that is not a whole number of at least 1.

The least length comes from Magic's full rules. Under 0.51 um the body between the two contacts is shorter than 0.35 um and fails the width rule P+ poly.1a. A probe run on 2026-12-23, not committed, of a lone segment of 0.505 um failed that rule in signoff's DRC, and one of 0.51 um passed. The model itself states no range of l.

## Model

The sign-off simulates the kit's combined library, not its older ngspice library. There the body is 2000 Ohm/sq over an effective width of 0.271 um (0.35 um less 0.056 um and a narrow-line term of 0.023 um) and an effective length of l - 0.0592 um, and each head is 188.2 Ohm um over weff + 1.41 um, 112 Ohm. A 13.585 um segment is therefore 99.99 kOhm at tt. By its equations the older library gives 2000 Ohm/sq over the drawn 0.35 um and 588 Ohm for both heads, about 22% lower for the same segment, so a deck that includes it reads differently from the sign-off. `res.nominal` uses the combined library's terms, and `tests/test_res.py` checks them against the kit's files.

## Test cells

Each cell is a chain in a p-tap ring at 1 um, which keeps the tap clear of the urpm (0.46 um beside a lone segment). The cells are in `signoff/primitives.toml` with hand-written schematics, and they are extracted with wiring resistance.

| Cell | Segments | Nominal at tt |
|---|---|---|
| `res_0p51` | one of 0.51 um | 3.549 kOhm |
| `res_250k` | five of 6.805 um | 249.90 kOhm |
| `res_2meg` | 20 of 13.585 um | 1999.79 kOhm |

## Extracted against the model

The res bench holds each extracted cell and a chain of the model's own schematic lines of the same size at 0.1 V, with the body at 0 V, and takes R as the voltage over the current. The bench's reference lines are those that `resistor` writes, and a test checks that. The row res_model of `signoff/primitives.toml` holds the worst difference to 2% at every corner. In `signoff run signoff/primitives.toml` on 2026-12-23 the bench gave:

| Cell | tt extracted | tt model | ss extracted | ss model | ff extracted | ff model |
|---|---|---|---|---|---|---|
| `res_0p51` | 3.581 kOhm | 3.548 kOhm | 4.065 kOhm | 4.032 kOhm | 3.050 kOhm | 3.017 kOhm |
| `res_250k` | 250.35 kOhm | 249.90 kOhm | 287.59 kOhm | 287.14 kOhm | 212.87 kOhm | 212.41 kOhm |
| `res_2meg` | 2001.75 kOhm | 1999.73 kOhm | 2300.73 kOhm | 2298.71 kOhm | 1701.80 kOhm | 1699.78 kOhm |

The worst difference was 1.09%, in `res_0p51` at ff. The difference is the wiring of the rc netlist. In a probe run on 2026-12-23, not committed, with each device of the three extracted netlists replaced by 1 kOhm, the wiring added 33 Ohm to the lone segment, 452 Ohm to the five segments and 2022 Ohm to the 20, so about 90 to 100 Ohm for each link. The li1 across one link is about 2.4 Ohm by hand. Most of the rest is Magic's contact resistance of the slot contacts (152 Ohm a cut in its typical style), which the model's head term of 112 Ohm already holds, so the extracted figure counts the slots twice. This costs 0.2% or less in a chain of 50 kOhm segments, and 1% in a lone short segment. The ss corner (res high, 125 C) lies 15% above tt and ff (res low, -40 C) 15% below it.

The hand calculation of the 2 MOhm chain in `tests/test_res.py` takes 2000 Ohm/sq times the 997.7 squares of its 20 segments, plus 40 heads of 112 Ohm, which is 1999.79 kOhm. It lies 0.1% below the bench's 2001.75 kOhm at tt. The test holds the two within 5%, where a missing segment (5.1% low) and a factor of 2 both fall outside.
