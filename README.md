# isoplate

isoplate is a Python library of SKY130 layout generators written on klayout.db. Each generator draws a device or structure from layers on the 5 nm grid, returns its pins and the SPICE line of what it drew, and raises `ValueError` naming the rule for a size below a rule, off the grid or negative. The library is to be proved on a 16 MHz Pierce crystal-oscillator core with two trimmed MIM load banks. Release 1 holds the primitives below. Release 2 adds matched current mirrors and the load bank of both crystal nodes, and release 3 starts with the poly resistor that the core's bias needs.

| Module | Contents |
|---|---|
| `isoplate/tech.py` | layers, grid and every rule value a generator uses, by its rule name |
| `isoplate/models.py` | the kit's model bins as ngspice takes them under signoff's set-up, the table of ngspice's model check, and the lines of signoff's `.spiceinit` |
| `isoplate/via.py` | `via_stack(bottom, top, width, height)`, li1 up to met4, largest legal centred cut array per level, and `single_via`, one cut with its least landing on each metal |
| `isoplate/mos.py` | `mos(kind, w, l, nf)`, nfet_01v8 and pfet_01v8 with shared diffusion, gate strap and met1 rails |
| `isoplate/guard.py` | `ptap_ring` and `nwell_ring`, closed rings around a box, one net each, and the latch-up reach from a ring's contacts |
| `isoplate/res.py` | `resistor(length, segments)`, a chain of equal sky130_fd_pr__res_xhigh_po_0p35 segments joined on li1, `segments_for(r_ohm, length)` and `nominal(length, segments)` |
| `isoplate/mim.py` | `mim_array(total_area, segments, unit_width, ...)`, one capm area split into equal cap_mim_m3_1 segments with met4 straps and dummies, and `formula(w, l, corner)`, the kit model's capacitance in area-plus-perimeter form |
| `isoplate/route.py` | `route(drawn, nets, area, pairs)`, a grid router on met1 to met4 with wide nets and mirrored pairs: the nets, their order and the tear-ups here, the track grid with its obstacles, keep-outs and holdings in `route_grid.py`, A* in `route_search.py`, the stubs onto pins in `route_access.py`, mirrored pairs in `route_pairs.py` and the committed paths and drawn shapes in `route_draw.py`; `scripts/routed_digests.py` writes the GDS digests of every routed layout that `tests/test_routed_gds.py` compares |
| `isoplate/place.py` | `common_centroid(a, b)` and `interdigitated(a, b)`, unit patterns of two devices closed by a ring of dummies |
| `isoplate/mirror.py` | `mirror(kind, w, l, nf, pattern)`, a current mirror of unit devices on a pattern, in one guard ring, with IN and OUT routed |
| `isoplate/core.py` | the core and buffer cells drawn from their subcircuits of `cells/xosc.spice` on a floorplan of rows of device groups, each group in its own ring |
| `isoplate/block.py` | the block: bank, core and buffer placed, XI and XO routed as a mirrored pair, the other nets routed, a ring and port pads |
| `isoplate/early.py`, `isoplate/twin.py` | `make early-extracted` and `make twin-check`, simulations of the extracted cells and of the block's rc netlist against its twin, outside CI |
| `isoplate/bank.py` | the load bank's description (array of labelled units, TRIM bit of each group, sizes) and `bank()`, which draws the layout and writes the schematic from it |
| `isoplate/crystal.py` | reader of the crystal cases in `tests/cases/crystal/`, with series resonance and Q |
| `isoplate/loopcost.py` | `make loop-cost`: Rneg at ss of the core against a variant without its amplitude loop, run and read through the rneg functions of `isoplate/gmid.py` |
| `isoplate/record.py` | `make record-study`: the shortest duty record whose table passes the settling test of the duty post script |
| `isoplate/check.py` | the geometric check of a matched structure in a GDS (group centroids, dummies on all four sides, one orientation), also of one structure picked by unit size in a cell of several groups, and the own closed ring of every MOS device and resistor body |
| `isoplate/measure/` | the post scripts of the mim, segments, pair, res, load and rneg benches, `wiring.py`, the wiring resistance from a port to device terminals in an rc extraction, `blockwiring.py`, the same on the block's rc netlist with the routes between bank and core (`make block-wiring`), and `netstats.py`, the resistors and nodes of each net of an rc extraction in metal, well or substrate and diffusion or poly, and the shorted dummy devices (`make net-stats`) |
| `isoplate/structures.py` | the test structures of `cells/`: a MOS device in its ring, a via stack on a drain, a lone ring, a resistor chain in its ring, the three routed cells and the mirrors |
| `isoplate/layout.py` | the shape container, with mirror and pin renaming, and the GDS writer with port labels |
| `isoplate/spice.py` | reader for the SPICE subset of our schematics |

## Set-up and use

Two commands do all set-up on a fresh machine. Each makes a virtual environment in `.venv` with the Python packages of `pyproject.toml`, and builds every layout into `build/`.

```
make signoff    # build every layout and sign off signoff/primitives.toml, signoff/matched.toml and signoff/xosc.toml
make test       # the geometric check, the same sign-offs, the open items, then pytest
```

`make` alone builds the layouts and the pictures of the mirrors and the bank in `build/doc/`. `.ci/run` calls `make test` on a clean clone.

The flow needs these tools on the machine, which no package registry serves:

- `signoff`, the project's sign-off command. It runs the kit's KLayout DRC deck and Magic's full rules, matches each layout against its schematic with netgen, and extracts it with Magic. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- Magic, netgen, KLayout and ngspice, which `signoff` calls.
- The SKY130 kit (`sky130A`) under `$PDK_ROOT`. `tech.py` reads the model bins from its model files.

The Python packages (klayout, and pytest for the tests) come from PyPI at the versions pinned in `pyproject.toml`, on Python 3.11 or later.

## Test cells

Each test cell has a generator script in `cells/` and a hand-written schematic `cells/<cell>.spice`. The ports are labelled on metal in the top cell.

| Cell | Generator | Contents |
|---|---|---|
| `nfet_0p42x0p15`, `nfet_2x0p15_nf4`, `nfet_1x8` | `cells/mos_cell.py` | nfet_01v8 at W/L 0.42/0.15, 2/0.15 in 4 fingers and 1/8 um, in a p-tap ring |
| `pfet_0p42x0p15`, `pfet_2x0p15_nf4`, `pfet_1p2x8` | `cells/mos_cell.py` | pfet_01v8 at 0.42/0.15, 2/0.15 in 4 fingers and 1.2/8 um, in an n-well ring |
| `nfet_80x0p5_nf16`, `pfet_16x4_nf4` | `cells/mos_cell.py` | the size planned for the Pierce nfet (80/0.5 um in 16 fingers), and a pfet of 16/4 um in 4 fingers, the size first planned for the bias mirror's P1 (now 16/2 um) |
| `nfet_548p9x2_nf20`, `pfet_548p9x2_nf20` | `cells/mos_cell.py` | 20 fingers of 27.445 by 2 um, the widest finger that the latch-up limit accepts |
| `via_li1_met4` | `cells/via_cell.py` | a 1 x 1 um stack from li1 to met4 on the drain of a small nfet, with D labelled on met4 |
| `ptap_ring`, `nwell_ring` | `cells/ring_cell.py` | lone rings around an empty 2 x 2 um box |
| `mim_10x10` | `cells/mim_cell.py` | one 10 x 10 um cap_mim_m3_1 with a met4 strap over one via3 column |
| `mim_3x3` | `cells/mim_cell.py` | 3 x 3 units of 14.3 um, the load bank's unit, in parallel inside a ring of 16 dummies |
| `mim_5x5` | `cells/mim_cell.py` | one 5 x 5 um unit, the least square unit that `mim_array` accepts, with an end dummy on each side |
| `mim_5x30` | `cells/mim_cell.py` | one 5 x 30 um strip of the least width, with an end dummy on each side |
| `mim_split5`, `mim_split10`, `mim_split15` | `cells/mim_cell.py` | 1099.89 um² of capm in 5, 10 and 15 strips of 6.6 um, each with one strap, a 16 um top-plate bus and an end dummy on each side, extracted with wiring resistance |
| `route_mos` | `cells/route_cell.py` | two cross-coupled nfets of 2/0.15 um in 2 fingers, each in its p-tap ring, routed over a met1 and met2 strap that ties the rings, so the nets climb to met3 to cross it |
| `route_dense` | `cells/route_cell.py` | six nets on neighbouring tracks from met1 pads over a ground wall to met4 pads, between a straight met2 net and a straight met4 net, with a 3.8 um ground tie on met4 beside the met4 net; one net also drives an nfet's gate |
| `route_mirror` | `cells/route_cell.py` | two 10 x 10 um MIM units mirrored about a vertical axis, their top plates routed from met1 pins as a mirrored pair |
| `res_0p51`, `res_250k`, `res_2meg` | `cells/res_cell.py` | poly resistors in a p-tap ring: one segment of the least length, 250 kOhm in five segments and 2 MOhm in 20, extracted with wiring resistance |

The long pfet is 1.2 um wide, not 1 um like the nfet. At W 1 um and L 8 um the pfet lies in the model bin for W 1 to 3 um and L 8 to 20.2 um, where Pclm is -0.0088 at ss, so ngspice stops there with its model check on and runs on a wrong model without it. By the table of the model check, W of 1.04 um or more keeps Pclm positive at L 8 um.

The two lone rings hold no device, and signoff's LVS refuses a schematic without one. Their LVS items therefore stand open in `signoff/pending` with a reason that starts with `tool:`, and `tests/test_guard.py` traces each ring as one closed net under its label instead.

## Matched mirrors

`signoff/matched.toml` signs off four mirrors drawn by `mirror.py`, each with a hand-written schematic in `cells/`, and the load bank below. The mirrors' layouts come from `cells/mirror_cell.py`.

| Cell | Pattern | Devices |
|---|---|---|
| `mirror_cc` | common centroid, cross-coupled on two rows (AB over BA) | nfet_01v8 1:1, two units of 2/16 um a side |
| `mirror_id` | interdigitated, one row (ABAB) | nfet_01v8 1:1, two units of 2/16 um a side |
| `mirror_bias` | common centroid on 5 x 5 places, P1 at the centre | the oscillator's bias mirror, pfet_01v8 1:22, P1 of 16/2 um in 4 fingers and P2 of 22 copies of P1 |
| `mirror_bias_24x3` | the same | the same with P1 of 24/3 um in 6 fingers, the smallest P1 of the size study that meets 3% |

Every pattern is closed by a ring of dummies, whose gate, source and drain sit on S. Each row of units stands on a met1 source bus over a tap strip of the ring's kind, so no diffusion lies 15 um from a tap contact, and the buses meet a 2 um strap from met1 to met3 at each end. The gates of each run of active units in a row are joined on li1, and the router joins the runs and the reference drains on IN and the output drains on OUT. The mirrors are extracted with wiring resistance.

The mirror bench feeds each mirror 10 uA and prints the output current's error from the drawn ratio. The nfet outputs are held at half the supply and the bias mirror's output at the drain of a diode-connected Pierce nfet (80/0.5 um in 16 fingers) carrying 220 uA. The two nfet mirrors meet their rows (mean plus and minus three sigma within ±3% over 40 samples). The planned bias mirror misses a stretch row of the same limit, and the one with the larger P1 meets it. The figures, the patterns and the bias mirror's size study are in the note "Matched current mirrors".

`make pelgrom` compares each mirror's sigma by Pelgrom's rule, from the kit's mismatch parameters and gm/ID from one .op run, with the Monte Carlo sigma of the last matched sign-off. `make mirror-study` repeats the size study of the bias mirror on schematics in `build/mirror_study/`, in about 25 s.

## Load bank

The load bank holds C1 (XI) and C2 (XO) in one array of 14.3 um MIM units, 14 fixed units and binary groups of 1 to 16 units a side, with the LSB as two half units. `isoplate/bank.py` describes the array as labels, and `cells/bank_cell.py` draws `build/gds/bank.gds` and writes the schematic `cells/bank.spice` from that one description. `make` stops when the committed schematic differs from the generated one, and `make bank-schematic` rewrites it. XI takes two opposite quadrants and XO the other two, so every group of both sides is centred on the array, and a ring of dummies closes the array. Each column-half's units of one group share a met2 track to their own nfet switch, one 2.7/0.15 um finger a unit. A pfet on the same TRIM bit biases each off bottom plate from a divider node near mid-supply, and draws no current when its switch conducts.

The bank is a cell of `signoff/matched.toml` and of `signoff/xosc.toml`, extracted with wiring resistance. The load bench of `signoff/xosc.toml` steps all 32 codes at 16 MHz on each side and meets the five load rows at tt, ss, ff, sf and fs, and a row of the project's own holds the off-plate bias current to 2 uA. `make bank-wiring` prints the wiring resistance from XI and XO to their units and from VSS to the switch sources, against the budget of 3 Ohm. The design, the figures and the margins against the goals are in the note "Load bank".

## Oscillator core

`cells/xosc.spice` is the schematic of the block, written by hand: the Pierce nfet with its 250 kOhm bias resistor, the 1:22 bias mirror with P1 of 24/3 um and a cascode on P2, a source follower that lifts the IREF pin one VGS above the mirror gates, a start-up path that pulls the mirror gates down while the IREF pin is dead, an amplitude loop in the manner of Vittoz, the bank, and a squaring buffer from XI to CLKOUT on its own supply VDD. `isoplate/core.py` draws the subcircuits `core` and `buffer` as cells of their own (`cells/core_cell.py`), and `isoplate/block.py` places them beside the bank, routes XI and XO as a mirrored pair and every other net, and closes the block `xosc` in a p-tap ring (`cells/block_cell.py`). The same drawing is written again as `xosc_tr`. `signoff/xosc.toml` extracts `xosc` with wiring resistance and `xosc_tr` with capacitance only, and runs its benches on these extractions:

| Bench | Figures | Rows |
|---|---|---|
| rneg | `rneg_min_ohm`, the least -Re(Z) between XI and XO at 16 MHz over the 32 codes, with C0 of 3 pF | rneg |
| supply | `core_ua`, `iref_pin_v` | core_current, iref_headroom, iref_headroom_cold |
| powerup | `core_ua`, the VDDA current 100 us after VDDA and VDD ramp from 0 V, with an IREF sink that stops at 0 V, on `xosc_tr` | bias_start |
| mirror | `ratio_error_pct`, P2's output through the XI and XO ports over 22 times IREF, with XI held at 0 V | mirror_3sigma |
| duty | `duty_pct`, `vdg_peak_v`, `v_floor_v`, `drive_uw` at codes 0 and 31, from 13.5 us on the low-Q crystal started near its settled state, on `xosc_tr` | duty, swing_dg, node_floor, drive_level |
| startup | `t_start_us`, the time to 90% of the settled XI amplitude at code 31, on `xosc_tr` | startup (stretch) |

The benches run with ngspice's KLU solver, which `[spice]` of `signoff/xosc.toml` selects. It adds no shunt from every node to ground, because such a shunt gave the .op of the block's rc netlist a second, false solution (the comment there says which). The post scripts `isoplate/measure/duty.py` and `isoplate/measure/startup.py` take the figures from the tables that the decks write, and fail on a table that is short, garbled or not settled.

Outside CI, `make early-extracted` runs the rneg bench at ss and times the duty deck on the extracted cells in place of their subcircuits, `make twin-check` holds the twin's duty figures to those of the rc netlist, `make block-wiring` measures the wiring of XI, XO and the bank's returns on the block's rc netlist, and `make crossings-extracted` runs the rneg, supply and powerup benches at the crossings on the extractions. `make loop-cost` compares Rneg at ss with a variant without the loop, `make mc` runs the mirror bench with 300 samples at tt, ss and ff, and `make gmid` sizes the Pierce nfet from gm/ID tables and the rneg bench. `make crossings` runs rneg, supply, mirror and powerup at every process against every passive corner, temperature and supply, `make core-op` prints the operating point, `make buffer` runs the buffer alone on a sine of 0.2 to 0.8 V, and `make record-study` finds the shortest duty record that settles. These run `signoff/studies.toml`, which adds the crossing corners, the op, buffer and record benches and the buffer's own row to the block's configuration. `make pictures` also draws XI, XO and CLKOUT at ss from the duty transient. The planted fault pierce_w_third cuts the Pierce nfet to a third of its width. At the chosen size the cut leaves Rneg above its limit at ss, so no row catches it, and it stands in pending row xosc:faults:pierce_w_third, as the note "Oscillator core" describes. The note "Oscillator core" gives the circuit, the operating point and the figures of each run.

## Geometric check and planted faults

`make check-layout` runs `isoplate/check.py` on the four mirrors and the bank, on P1 and P2 in the core and in the block, on the bank's units in the block, and on the rings of the resistor cells, the buffer and the block, and writes a report of each to `build/check/`. The check reads only the GDS. It traces the nets with KLayout's netlist extraction, groups the MOS units and MIM units by the nets they connect to, and prints each group's centroid, the distance and gradient residual of every pair, the neighbours of every active unit, the orientation of every unit and each guard ring. It fails on common-centroid groups more than one grid step apart, an interdigitated pattern that is not its own mirror image, an active unit without a unit or dummy on one side, a unit turned against the others, and a device outside a closed ring of its tap. A MIM unit's own ring is the innermost closed p-tap ring around it that holds nothing but MIM units and the rings of MOS devices with a source or drain on a plate net that touches no tap, so a block's ring around the bank and other circuits does not stand in for the bank's ring. A second ring drawn around the bank alone still stands in for it; that case stays in `tests/test_check.py` as an expected failure. The check leaves the poly under the resistor marker out of the nets, so the two heads of a resistor are two nets. The note "Matched current mirrors" gives the rules and the figures of each cell.

Four planted faults of the layouts are patches under `tests/faults/`, listed as `[[fault]]` entries. A deleted guard ring is a fault of `signoff/matched.toml` (the mirrors) and of `signoff/xosc.toml` (the bank, which the block also draws), caught by `make check-layout` on the bank alone and on the block, where the bank's units lie inside the block's ring but no ring of their own. A ring around the bank alone would still stand in for the bank's ring (an expected failure in `tests/test_check.py`). One unit removed from one side of the bank and the MSB switches wired to the bit-3 units are faults of `signoff/xosc.toml`, caught by the rows c1c2_match and load_dnl. Every make rule runs Python with the tree's own folder on its path, so that the copy in which signoff plants a fault builds from its own patched sources.

## MIM arrays

`mim.formula()` reads Ca and dW of the kit's capacitor parameters at the typical, high and low cap corners, and `tests/test_mim.py` checks it against ngspice on the kit device alone at each of them. Two benches in `benches/` run on the extracted MIM cells at every corner:

| Bench | Figure | Meaning |
|---|---|---|
| mim | `formula_error_pct` | worst \|C - formula\| / formula over the seven MIM cells, with C taken between the plates at 16 MHz |
| mim | `density_ff_um2` | C of `mim_split15` over its bounding box |
| segments | `rs_falling` | 1 when Rs, as Re(Z) at 100 MHz, falls strictly from 5 to 10 to 15 strips |
| segments | `rs5_over_rs15` | Rs of 5 strips over Rs of 15 strips |

Each bench deck writes a table into its run folder, and its post script in `isoplate/measure/` prints the figures. A missing, empty or garbled table stops the post script with an error. Magic counts met4 to met3 coupling under the straps, so every cell has one strap per segment. The straps, the bus and the straps over the gaps between rows add capacitance between the plates that a small segment cannot carry. `mim_array` therefore refuses a segment narrower than 5 um per strap or shorter than 5 um, a space between segments above 2.5 um, and straps over the whole plate, with a `ValueError` that names the mim_formula row. `make mim-sizes` measures the formula error against unit size and on arrays of least-size segments in `build/sizes/`, in about a minute. Magic also ties both terminals of each capm device to the middle of the plate, so the extracted Rs is about 1.6 times that of a plate that draws its current along the whole strap. `make mim-study` repeats the strap coverage and bus width studies of the note "Segmentation of the MIM array" in `build/study/` and takes about three minutes. The density stretch row is out of reach and stays open in `signoff/pending` with its best figure.

## Poly resistor

`res.resistor()` draws the kit's 2 kOhm/sq poly resistor as a chain of 0.35 um segments joined on li1, and refuses another width, a segment under 0.51 um or off the grid, and a resistance below one segment. The res bench of `signoff/primitives.toml` runs the three resistor cells, extracted, beside chains of the kit model's own lines of the same size, and the row res_model holds the worst difference to 2% at every corner. In `signoff run signoff/primitives.toml` on 2026-12-23 it was 1.09% (ff, the lone segment), and the 2 MOhm chain gave 2001.75 kOhm at tt. The sign-off simulates the kit's combined library, whose figure for this device is about 28% above that of the kit's older ngspice library. The note "Poly resistor" gives the drawing, the model and the figures at each corner.

## Router

`route.route()` draws nets over existing metal on a grid with one pitch on every layer. met1 and met3 run horizontally, met2 and met4 vertically. The pitch is 0.63 um, the least at which a via landing on one track and a landing on the next keep their spacing (0.33 um landings on met3 and met4 against 0.3 um). A via2 or via3 landing on met3 is 0.38 um long along its track, so the crossings on either side of it along that track are kept clear of other nets. The keep-outs come from `tech.py`: the spacing of each metal, 0.4 um on met3 and met4 (0.28 um on met1 and met2) beside metal wider than 3 um, and 1.34 um from capm on met1 to met3 (Magic's capm.11). The net that owns the bottom plate may bring met3 closer, but only where none of its own met3 edges faces the capm, which is how Magic's deck reads the rule. No via3 lands on capm, and a new cut keeps the cut spacing from cuts already drawn or sits exactly on one.

Each net is routed in turn by A*, at a cost of one per track in the preferred direction, three per track the wrong way and four per via. A net reaches each pin from a nearby crossing with a wire swept straight or in an L onto the pin, so pins need not lie on the grid. Existing metal is an obstacle, except metal that touches a net's own pins or is joined to them by cuts. A via3 on capm joins met4 to the top plate only, so the two plates of a MIM count as two nets. When two pins of a net land on one crossing, each keeps its own stub. A via in and a via out of one met3 crossing with no met3 wire is refused, because the two landings fall below the met3 area rule. Metal of one net closer than its spacing, such as a landing beside its own wire, is filled, and so is a hole below the kit's least hole area (0.14 um² on met1 and met2, 0.2 um² on met3 and met4). A net that cannot be routed tears up the nets in its way and goes first. After the given number of tear-ups (8 by default) `RouteError` names the net, and nothing is returned. A wide net joins two pins at its full width, with via stacks from `via.py`. A mirrored pair is routed once on one side of a vertical axis and drawn again as its mirror image, so both nets see the same geometry.

The three routed cells pass DRC, LVS and extraction in the primitives configuration. The pair bench drives each net of `route_mirror` in turn with the other nets at 0 V and takes C at 16 MHz. In `make signoff` on 2026-12-23 both nets gave 209.574 fF at tt (206.05 fF of them is the device) and their difference was 0 at every corner, against the stretch row of 0.1%.

## Model limits

`mos()` refuses a size that ngspice cannot simulate as signoff runs it, for the schematic line (w, l and nf) and for the extracted netlist, where Magic writes each finger as a device of its own. signoff starts ngspice with the lines of `models.SPICEINIT`, among them `set ngbehavior=hsa` and `set ng_nomodcheck`. Under that set-up ngspice drops every bin card that cannot hold an instance before it binds one, and that test takes the finger width w/nf in single precision, with each bin holding its lower edges and not its upper ones. `models.taken_bin()` repeats that test. `mos()` then refuses:

- a size that no bin holds, such as nfet 2.1/0.15 um in 5 fingers, whose 0.42 um finger rounds below the lowest bin, or any L of 20.2 um, the top edge of the last bins
- a size whose schematic line and extracted fingers take different bins, such as nfet 15/1 um in 5 fingers, which rounds below the 3 um edge on the schematic line only
- a size at which ngspice's model check fails at any of the five process corners in the bin taken, because with the check off ngspice runs on without a word

The model check is read from `isoplate/model_limits.csv`, which `make model-limits` writes with `scripts/model_limits.py` from the binned coefficients that ngspice reports. The table lists the bins where a checked parameter (Pclm in every row so far) can reach its limit. `tests/test_model_limits.py` runs ngspice under signoff's `.spiceinit` with the model check on, over sizes with 1 to 21 fingers on both sides of each refused region, and compares every outcome and every bin with the prediction.

## Latch-up limit

An array of mirror units gets a tap strip under every row, and `mirror()` refuses a layout in which any diffusion lies 15 um or more from the centre of every tap contact. A MOS test structure is refused when any of its diffusion lies 15 um or more from the centre line of the nearest contact row of its ring (LU.2 for an nfet in a p-tap ring, LU.3 for a pfet in an n-well ring). Magic's full rules grow the tap contacts by 14.915 um, which is the same 15 um counted from the contact centres. The widest finger in a long device is therefore 27.445 um, and the two test cells at that size pass Magic's full rules in `make signoff`. In a probe run on devices of 50 fingers, 27.4 um fingers passed and 27.45 um fingers failed LU.2 and LU.3.

## Performance

`make bench` builds every primitive test cell 20 times, GDS write included, and prints the median time of each. In a run on 2026-12-23 on this project's 8-core machine it printed a total of 543 ms for the thirteen cells, from 2.7 ms for a lone ring to 218 ms for `pfet_548p9x2_nf20` with its 4,372 shapes. Runs a few minutes apart on that machine differed by up to half, so only larger changes are worth reading.

`make route-bench` routes one fixed set of nets with `route.route` on a 200 x 200 um area and prints the number of nets, the vias, the wire length, the tear-ups and the wall time of the route call alone. The set is drawn from a fixed seed and holds 100 signal nets of two or three pads on met1 to met4, two 3.2 um wide nets between 5 x 5 um met4 pads, one mirrored pair of three pins about the vertical centre line, and sixteen obstacles from 0.5 x 20 um to 12 x 12 um on the four metals. In a run on 2026-12-23 on the same machine it routed the 104 nets with 254 vias and 15,333.6 um of wire, without a tear-up, in 69.7 s. Three runs in a row on an otherwise idle machine took 57.0 to 69.7 s, so only larger changes are worth reading here too. With `--gds PATH` the script also writes the pads, obstacles and routes as a layout.

## Open items

Every row, cell, bench, view and fault that is not built or met yet stands in `signoff/pending`, which CI prints. The locked copy of the specification's limits and corners lives in `signoff/*.limits.toml` and must equal the shared lock.
