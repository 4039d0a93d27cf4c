Design review
=============

isoplate is to be proved on a 16 MHz Pierce crystal-oscillator core with two trimmed MIM load banks. So far the release-1 primitives exist (tech.py, models.py, via.py, mos.py, guard.py, mim.py, route.py and their test cells), and of release 2 the unit patterns, the current mirrors, the load bank and the geometric check (place.py, mirror.py, bank.py, check.py). Of release 3 the poly resistor (res.py) and the schematic of the oscillator block (cells/xosc.spice) exist. The primitives sign-off configuration runs DRC, LVS and extraction on the primitives, the mim and segments benches on the MIM cells, the pair bench on the mirror-routed cell and the res bench on the resistor cells. The matched configuration runs DRC, LVS and extraction with wiring resistance on the four mirrors and the bank, and the mirror bench over 40 mismatch samples. The xosc configuration runs the load bench on the extracted bank at five corners, and the rneg, supply, powerup, mirror, duty and startup benches on the block's schematic. The planted faults of both are listed in the note "Matched current mirrors".

The findings come from a design review of the plan. Their numbers come from short ngspice runs on the kit models with ideal stand-ins for the layout, from the kit's KLayout deck on small drawn cells and from Magic extractions of MIM test plates. None was run on an extracted block. The plan has been corrected for every finding, and each fix gets a test or run in the project. Where that part is not built yet, the last column says open and names the part of the plan that will cover it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - The lossless Rneg formula overstates the margin. At ss, IREF - 5%, code 31 and 22 pF per side, a gm of 2.51 mS gives 313 Ohm by the formula but 277 Ohm in an .ac run once the gds of the nfet, the mirror and the switches load the drain.
     - Blocks the rneg row.
     - The Pierce nfet is sized on the .ac bench with the mirror, the switch bank and device capacitance in place, with a gm floor of about 2.75 mS at ss. The fixed load sits at the low end of its window.
     - The rneg bench of signoff/xosc.toml runs the block's schematic, with the mirror, cascode, bank switches and device capacitance in place. make gmid sizes the nfet on that bench at ss over a ladder of widths at four lengths (note "Oscillator core", section Sizing of the Pierce nfet). In signoff run signoff/xosc.toml on 2026-12-23 the least Rneg was 412.05 Ohm at ss and 394.42 Ohm at ff, on the schematic.
   * - 2
     - A Pierce nfet cut to a third of its width lowers Rneg too little to fail the row at most sizes (L 0.5 um, W 240 um goes from 388 to 326 Ohm, and L 0.15 um, W 80 um from 365 to 303 Ohm). It is caught at L 0.5 um, W 80 um (326 to 223 Ohm).
     - The planted fault is likely to escape.
     - The gm/ID script prints Rneg at ss for W and for W/3, and the nfet is sized for the largest Rneg at ss, never for the fault. If the right design lets it through, it is listed as a miss.
     - Listed miss. make gmid on 2026-12-23 chose 440/0.25 um in 88 fingers (412.05 Ohm at ss), and tests/faults/pierce_w_third.patch cuts every finger to a third. In signoff run signoff/xosc.toml on the same day the faulted block gave 393.02 Ohm at ss on the schematic and, drawn and extracted, 343.78 Ohm at ss against 355.49 Ohm of the design, so the row rneg does not catch it, and it stands in pending row xosc:faults:pierce_w_third with the extracted figures.
   * - 3
     - A router pitch of 0.6 um on met3 and met4 breaks spacing at vias. A 0.33 um via pad beside a wire on the next track leaves 0.285 um (m4.2), two via2 pads leave 0.27 um (m3.2), and a 3.3 um wide net beside a track gets 0.3 um where 0.4 um is needed (m4.5ab).
     - Blocks DRC.
     - The met3 and met4 pitch is at least 0.63 um, or the neighbouring tracks are blocked at each via. Keep-outs for wide metal and for capm (1.34 um, capm.11 in Magic) come from tech.py.
     - The routed cell route_dense of the primitives configuration. Six nets on neighbouring tracks climb from met1 to met3 in one column, beside a straight met2 net, and drop onto met4 pads in another, beside a straight met4 net. On every metal a via landing therefore has another net's metal on the next track, and via, via2 and via3 each sit on neighbouring tracks. A 3.8 um ground tie on met4 runs beside the met4 net with 0.47 um between them. tests/test_structures.py checks these placements and the 0.4 um keep-out, and make signoff on 2026-12-23 passed DRC (the kit's KLayout deck and Magic's full rules) and LVS on the cell. The router's pitch is 0.63 um on every layer. A landing on met3 keeps the crossings on either side of it along its track clear of other nets, because a via3 landing is 0.38 um long there.
   * - 4
     - A one-unit LSB on each side cannot share a centroid. The two bit-0 units sit at least 15.1 um apart against a limit of one grid step, and ABAB centroids are one finger pitch apart by construction.
     - The geometric check fails a correct bank.
     - The LSB is drawn as two half units placed point-symmetrically about the centre, and every group has an even number of pieces. ABAB patterns are checked for mirror symmetry instead.
     - The bank's LSB is two half units placed point-symmetrically (tests/test_bank.py). isoplate/check.py reads the GDS, weights every centroid by plate or gate area, and holds common-centroid groups to one grid step and interdigitated ones to their mirror image. In make check-layout on 2026-12-23 all twelve groups of the bank shared one centroid to 0.0 nm, and the two groups of mirror_id mirrored onto each other with centroids 17.64 um (one unit pitch) apart. tests/test_check.py passes the clean bank and mirrors and fails an ABB pattern on symmetry.
   * - 5
     - The swing was assumed to be a few hundred mV. A model core on the low-Q crystal swung XO from -0.02 to 1.80 V and XI from -0.46 to 1.97 V (ff, code 0). The second harmonic at XO (9 to 12%) moves a mean detector to 46.8% duty.
     - Risk to the duty cycle and to the off-state load.
     - The core must bound its amplitude. Off bottom plates are biased through far more than 24 kOhm, the buffer taps XI, and duty is measured on the whole block with the crystal at codes 0 and 31.
     - On the schematic. The duty bench runs the whole block with the low-Q crystal at codes 0 and 31 and tt, ss and ff, and the buffer taps XI. In signoff run signoff/xosc.toml on 2026-12-24 the duty at CLKOUT was 48.17 to 52.28%, and the amplitude loop held XI within 0.40 to 0.68 V of amplitude (note "Oscillator core", section Transients on the low-Q crystal). The rows stay pending until the block is laid out.
   * - 6
     - CI runs out of time. Each ngspice run spends 3.4 s reading the kit library, a transient costs 1 to 7 s per simulated us, and a trnoise run at 1 kHz offset on the real crystal takes hours per corner.
     - Blocks the 60-minute CI.
     - Every bench has a written time budget. The block is extracted with "c" and the bank with "rc". Start-up runs at 3 corners and phase noise at tt only. CI runs the short noise form from a saved steady state, and the long run is a make target outside CI.
     - Partly covered. The transients run with the KLU solver. On the schematic the duty bench took 319 to 323 s a corner and the start-up bench 164 to 173 s (note "Oscillator core", section Simulation time). On the rc bank under the schematic core the duty transient ran at 28.5 s per simulated us, so the extracted runs do not fit their budget yet (finding 25). The noise bench is not built.
   * - 7
     - Magic extracts a capm plate as one lumped device without plate resistance, and the Rs study would then see only how the buses are drawn. A full-length met4 strap on a 2.2 x 33 um strip adds 4.4 to 5.2% of C.
     - Likely fails rs_falling or mim_formula.
     - Strips have one fixed width of 6 um or more, and each is fed by one met4 strap over a via3 column along its length (1.6% of C at tt). Rs then falls as 1/N².
     - The segments bench of the primitives configuration, on 5, 10 and 15 strips of 6.6 um with one strap each. In make signoff on 2026-12-23, Rs was 0.510, 0.171 and 0.128 Ohm at tt and fell at every corner, and the mim bench's worst formula error was 1.75% (ff). The note "Segmentation of the MIM array" gives the strap coverage and bus width studies.
   * - 8
     - A switch of W/L 13 per unit is 41 Ohm at ss, 1.62 V and 125 C, which gives the MSB group a Q of about 32.
     - Risk to rneg.
     - About W/L 18 per unit (2.7 um at 0.15 um), with the larger off-state drain junction in the budget.
     - Partly covered. The bank's switches are one 2.7/0.15 um finger a unit (tests/test_bank.py checks W/L 18 a unit), and the load bench prints the series resistance of each side at code 31. In signoff run signoff/xosc.toml on 2026-12-23 it was 11.0 Ohm at ss against 21.4 pF, a Q of about 42. The rneg bench is open.
   * - 9
     - With a fixed part of 5.2 pF, code 31 at cap low reaches only 0.878 x 5.2 + 11.37 = 15.94 pF.
     - Fails load_high.
     - The part that scales with the cap corners (fixed units and off-state residue) lies between 5.3 and 6.8 pF at the typical corner.
     - The load bench of signoff/xosc.toml. In the run of 2026-12-23 code 31 gave 16.685 pF at ff against 16 pF, and code 0 gave 6.573 pF at tt, inside the window.
   * - 10
     - One triode bias device of W 0.42 um and L 20 um gives 538 kOhm at tt and 249 kOhm at ff, and at ss a length of 19 um or more aborts ngspice (Pclm not positive).
     - Voids every ss run.
     - The bias is a stack of devices of L 16 um or less. isoplate.mos takes the bin as ngspice takes it under signoff's set-up, and rejects a size that no bin holds, one whose schematic line and extracted fingers take different bins, and one whose bin fails ngspice's model check at any of the five process corners.
     - tests/test_model_limits.py, which runs 48 sizes of 1 to 21 fingers through ngspice under signoff's .spiceinit with the model check on, at all five corners, and tests/test_mos.py, which expects mos("nfet_01v8", 0.42, 19) to be rejected.
   * - 11
     - A miswire planted as a swap of the MSB switches of the two sides changes nothing, because TRIM[4] drives both.
     - The fault would not register.
     - The patch changes a bit weight instead. The MSB switch drives the bit-3 units.
     - tests/faults/msb_miswired.patch, a fault of signoff/xosc.toml that rebuilds the bank. In signoff run signoff/xosc.toml --only faults on 2026-12-23 the load_dnl row caught it with 15.85 to 15.87 LSB over the five corners.
   * - 12
     - The locked pending row xosc:faults:* would hide a regression in a fault that is already caught.
     - Risk.
     - The row is narrowed to the one fault that is not caught as soon as the first fault is built.
     - The faults unit_removed, msb_miswired and guard_ring_deleted (bank) of signoff/xosc.toml and guard_ring_deleted (mirrors) of signoff/matched.toml are all caught, and a regression of any of them fails CI. The one fault that escapes, pierce_w_third (finding 2), has the narrowed row xosc:faults:pierce_w_third in signoff/pending.

A first probe of finding 10 was scripts/length_scan.sh, run over nfet_01v8 and pfet_01v8 at the ss, ff, tt, sf and fs corners, at -40 and 125 C, for W of 0.42, 1 and 5 um and L from 16 to 20.2 um. It found aborts only at W 0.42 um:

- nfet at ss for L 19 and 20.2 um, at both temperatures
- pfet at every corner for L 20.2 um

A second probe then found aborts well inside the bins and far below 16 um, all on "Pclm is not positive": pfet at ff with W from 0.51 to 0.55 um from L of about 7 um, and with W of 7 um at L 8 um. W of 0.55 and 7 um are lower bin edges, which ngspice under signoff's set-up counts in the upper bin, and there those sizes run. A blanket length limit therefore cannot serve, and the check follows the model itself. scripts/model_limits.py asks ngspice for the binned coefficients of every bin at the five process corners, and keeps the bins in which a checked parameter (Pclm among them) can reach its limit. The table goes into isoplate/model_limits.csv, and mos() evaluates the parameter at the requested size in the bin that ngspice takes. Pclm does not depend on temperature, so the table is taken at the nominal temperature. Both probes ran ngspice without signoff's .spiceinit. scripts/length_scan.sh now runs under it and has not been run again since.

The bin must be the one that ngspice takes as signoff runs it. signoff's .spiceinit sets ngbehavior=hsa, under which ngspice bins on the finger width w/nf, and ng_nomodcheck, under which a negative Pclm runs on without a word. Before it binds a model, ngspice drops every bin card that cannot hold the instance. That test takes scale times w/nf in single precision and holds a size from a bin's lower edges up to but not including its upper ones. In probe runs on 2026-12-23, not committed, of 169 sizes (nfet and pfet, finger edges at 1 to 20 fingers, every length edge), this rule gave the bin that ngspice took, or its refusal, in every case, where binning in double precision missed 23. It has these consequences:

- A finger of 0.42 um written as nfet 2.1/0.15 um in 5 fingers (also 10, 20 and 21) rounds below the lowest bin, and ngspice stops with "could not find a valid modelname".
- L of 20.2 um, the top edge of the last bins, is held by no bin, so ngspice stops there too. The repair asked for the top edges to be held, and ngspice refuses them.
- A finger of 3 or 7 um at some finger counts (nfet 15/1 um in 5 fingers, 49/1 um in 7) rounds into the lower bin on the schematic line, while Magic writes each finger as its own device of nf 1 and those take the upper bin. mos() refuses such a size, so that the schematic and the extracted netlist simulate one model.
- A pfet of W 1 um and L 16 um lies on the edge between two bins. ngspice takes the bin of W 1 to 3 um, where Pclm is -0.00876 at ss, so that size is refused. The old test cell pfet_1x8 sat in the same bin and is replaced by pfet_1p2x8.

The table's margin had been 1e-4 of the parameter's terms, which refused pfet 0.42/20 um at tt, where Pclm is +1.3e-4 and ngspice runs. The margin is now the rounding of the six digits that showmod prints, 5e-6 of the terms, and that size is refused at ss only.

tests/test_model_limits.py holds 48 sizes: every size above, and sizes on both sides of each refused region with 1 and 2 fingers. For each corner, one deck holds the schematic line and one extracted finger of every size that is to run there, and it must run with showmod naming the predicted bin of each instance. Each refused size runs alone at each corner where it is to fail, and must stop ngspice, with the printed Pclm within 2% or 5e-5 of the predicted value.

For finding 7, note that Magic places both terminals of each capm device at the centre of its plate. The strap resistance that the segments bench sees is therefore that from the bus to the middle of each strip, about 1.6 times the third of the strap that a plate drawing its current along the whole strap would see. tests/test_segments.py compares the 5-strip figure with both hand calculations. The bus adds a term that grows with the width of the array. With a 1 um bus, Rs of 15 strips came out above that of 10 strips in make mim-study, so the study cells have a 16 um bus.

Cases from the second review
----------------------------

The design review of the plan, in its section Second review, read the corrected plan again and found five cases that the first table leaves open. A schematic study on the kit models then measured the first and the fourth: the core on the low-Q crystal with ideal load capacitors and bias resistor at tt, ss and ff, with and without an amplitude regulation loop, and the bare P1 diode at each corner. Nothing was run on a layout. The figures of the failing cases come from that study and from hand calculations on the plan. Of the parts involved only the load bank is built. Each rule that is still open stands in a row of the pending list until its part lands, in the row's reason where the specification has no row of its own for the rule.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Failing case
     - Fix in the design
     - Covered by
   * - 13
     - The plan gave no bound on the swing. Without regulation at code 0 (8 pF per side), the study saw 2.26 V between the drain and gate of the Pierce nfet at ff, with XI down to -0.46 V. Because ngspice models no breakdown, every row could still pass.
     - The core gets an amplitude regulation loop, and the rows swing_dg, node_floor and drive_level are measured in the duty transients at codes 0 and 31. The loop must subtract its own rest current, and its cost at rest is budgeted at 2% of Rneg, because the loop of the study cost 6% (321 to 301 Ohm at ss, 22 pF per side).
     - On the schematic. make loop-cost measured the loop's cost at rest as 0.64% on 2026-12-24 (finding 26). In signoff run signoff/xosc.toml on 2026-12-24 the loop held the greatest drain-gate voltage to 1.325 V, the floor to -0.200 V and the drive to 40.17 uW. A probe without the loop reached 2.148 V and -0.423 V at ff and code 0 (note "Oscillator core", section The loop at work). The rows stay pending until the block is laid out (pending rows xosc:spec:swing_dg*, xosc:spec:node_floor* and xosc:spec:drive_level*).
   * - 14
     - An off bottom plate cannot be biased from either rail. Tied to VSS, a plate that follows 98% of the top-plate swing goes below ground and forward-biases its switch junction. Tied to VDDA, it rises above the 1.95 V rating of the off switch.
     - Off plates are biased near mid-supply through a resistance far above the 24 kOhm of one unit at 16 MHz. The off switch drains are part of the node_floor figure.
     - Bias built, drain peaks open. Each off plate is biased through a 0.42/16 um pfet on its group's TRIM bit from a divider node near mid-supply, and tests/test_bank.py checks that every switch has its bias pfet. The note "Load bank" (section Switches and bottom plates) gives the resistance from an off plate to the divider node as 61 MOhm at tt and 27 to 145 MOhm over the five corners, in schematic probe runs of one switched piece on 2026-12-23 that were not committed. The drain peaks wait for the duty bench, in pending row xosc:spec:node_floor*.
   * - 15
     - An rneg bench on a "c" netlist misses the wiring resistance. Series resistance r in the load path of each side lowers Rneg by about 1.23 r at 22 pF per side and C0 of 3 pF. A 130 um met4 wire on each side would then take about 25 Ohm off a margin of a few percent.
     - The block is extracted with "rc" and rneg runs on that netlist. The wiring budget is 3 Ohm from each of XI and XO to its bank and 3 Ohm in each bank's return to VSS.
     - Bank budget read, rneg open. make bank-wiring reads the bank's rc netlist. In make bank-wiring on 2026-12-23, on the netlist of signoff extract signoff/matched.toml bank, XI to its units was 1.53 Ohm, XO to its units 1.50 Ohm and VSS to the switch sources 1.41 Ohm. The tracks from the bottom plates to the switch drains are in series with the switches and count in the ESR of the load bench instead. The block is not laid out yet (pending row unbuilt:layout:xosc), and the rneg bench on the rc extraction of the whole block stays in pending row xosc:spec:rneg*.
   * - 16
     - The IREF pin sits one VSG of P1 below VDDA. A 4/4 um P1 needs 1.53 V of VSG at ss, 125 C and 10.5 uA, which leaves 0.09 V for the sink of the bias generator.
     - The review asked for P1 of 16/2 um and the row iref_headroom at every corner and both IREF values. The bias mirror size study (note "Matched current mirrors") then found P1 of 24/3 um in 6 fingers the smallest tested size that meets the mismatch row and leaves the pin its headroom, with 1.089 V of VSG at ss in the schematic runs of make mirror-study on 2026-12-23, and the plan takes that size. A diode-connected P1 still leaves the pin too low at ss, -40 C and 1.62 V (section Review of release 3, finding 24). P1 and P2 are therefore driven by an nfet source follower whose gate is on the pin, and the row iref_headroom_cold holds the pin at that crossing.
     - On the schematic (finding 24). The rows stay pending until the block is laid out (pending rows xosc:spec:iref_headroom* and xosc:spec:iref_headroom_cold*).
   * - 17
     - Phase noise at 1 kHz cannot come from a transient short enough for CI. One period of the offset is 1 ms. A short record could only extrapolate from higher offsets and would miss the flicker noise that dominates at 1 kHz.
     - The noise bench computes the figure from the device noise spectra at 1 kHz, flicker included, weighted by the phase sensitivity of each source, which comes from charge impulses injected into a settled cycle. The long trnoise run on the real crystal, a make target outside CI, checks it once. The figure is never extrapolated from the short record.
     - Open (noise bench, pending row unbuilt:stretch:phase_noise).

Review of the release-2 issues
------------------------------

The same review, in its section Review of the release-2 issues, read the release-2 issues against the plan and found five more cases. Those of the mirrors are covered by the matched configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Failing case
     - Fix in the design
     - Covered by
   * - 18
     - P2 drawn as 22 copies of one finger of P1 is 88/2 um, a 1:5.5 mirror that would still pass its row against the drawn ratio.
     - P2 is 22 copies of the whole of P1.
     - cells/mirror_bias.spice holds P2 as 22 copies of P1 (16/2 um in 4 fingers each, 88 fingers), and in make signoff on 2026-12-23 LVS matched the 23 devices of mirror_bias against it. The mirror bench takes the error from the ratio 22.
   * - 19
     - Two common-centroid mirrors printing one figure name give a statistic row two values a sample, which signoff refuses.
     - Each mirror prints a figure name of its own.
     - The mirror bench prints cc_error_pct, id_error_pct, bias_error_pct and bias_24x3_error_pct.
   * - 20
     - The bin repair's edge rule would miss nfet 2.1/0.15 um in 5 fingers and refuse nfet 80/0.5 um in 16 fingers, which runs. The test cell pfet_1x8 sat in a bin that aborts at ss.
     - mos() takes the bin as ngspice takes it under signoff's set-up (finding 10), and pfet_1x8 is replaced by pfet_1p2x8.
     - tests/test_model_limits.py holds both nfet sizes (no bin, and runs).
   * - 21
     - Dummies only at the row ends leave units without a neighbour above or below, so a correct mirror would fail the geometric check.
     - place.py closes every pattern with a full ring of dummies.
     - tests/test_place.py checks that every active unit has a neighbour on all four sides in 432 common-centroid patterns and five interdigitated ones. On the layouts, make check-layout found a unit or dummy on all four sides of every active unit of the four mirrors and the bank on 2026-12-23, and tests/test_check.py fails a mirror with one dummy removed.
   * - 22
     - The off-plate bias has no current budget. At ff, IREF + 5% and code 31, 1 MOhm per group adds 9.9 uA to the mirror's 241.5 uA and fails the 250 uA row.
     - The bias pfets are off when their switches conduct, so at code 31 the bias draws only the divider's current.
     - The load bench prints the current from VDDA at code 31, and the project's row bias_current in signoff/xosc.toml holds it to 2 uA at every corner. In signoff run signoff/xosc.toml on 2026-12-23 it was at most 0.015 uA (fs).

Review of release 3
-------------------

The design review, in its section Review of release 3, read the plan and the first issues of the oscillator core and found five more cases with short schematic runs. The first, second and fourth have their parts built.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Failing case
     - Fix in the design
     - Covered by
   * - 23
     - A buffer self-biased through a MOS in triode from its output to its input rectifies the swing. A 0.42/10 um nfet gave 60.9 to 72.4% duty over tt, ss and ff at 0.35 and 0.7 V of amplitude, where an ideal 2 MOhm held 48.5 to 51.6%.
     - The first stage is biased by a linear poly resistor, a new primitive, and the amplifier's bias resistor is one too.
     - On the schematic. The buffer's first inverter is biased by 2 MOhm of the library's poly resistor. make buffer on 2026-12-24 held the buffer alone at 48.50 to 53.57% over tt, ss and ff and 0.2 to 0.8 V of amplitude, and the duty bench of signoff run signoff/xosc.toml on the same day held the block at 48.17 to 52.28% (note "Oscillator core", section Squaring buffer). The row duty stays pending until the block is laid out (pending row xosc:spec:duty*).
   * - 24
     - A diode-connected 24/3 um P1 leaves the IREF pin 0.317 V at ss, -40 C and 1.62 V, against 0.45 V.
     - P1 is driven by an nfet source follower from the pin, and the row iref_headroom_cold holds the pin at that crossing.
     - On the schematic. cells/xosc.spice drives P1 and P2 from the follower XMF, and the supply bench of signoff run signoff/xosc.toml on 2026-12-23 met iref_headroom_cold on the schematic with 0.910 V at the least (note "Oscillator core"). The row stays pending until the block is laid out (pending row xosc:spec:iref_headroom_cold*). The follower puts P1's drain a whole nfet VGS above PG, about 0.5 V above XO, and not near XO as planned. The cascode XPK lifts P2's drain to within 0.1 V of the pin instead, and make mc on 2026-12-23 put mean + 3 sigma of the mirror within -2.62 to 2.38% at ff over 300 samples, where without it 3.25% missed the row.
   * - 25
     - The duty and start-up transients on an extracted block would take 6 to 42 minutes at 1 to 7 s per simulated us.
     - The step and period counts are set from the rate measured on an rc netlist before the block is laid out.
     - Measured, not met. With KLU, the first microsecond on the rc bank under the schematic core took 33 s, and 12 us took 342 s of CPU time, 28.5 s per simulated us. The counts (30 us at steps of 0.5 ns at most) were set from it. On the schematic the duty and start-up benches took 5.4 min together on 8 cores, but on an rc netlist a duty run would take about 29 min (note "Oscillator core", section Simulation time). This stands in pending row xosc:spec:duty*.
   * - 26
     - A loop cost taken with the detector's gate grounded still runs the rest-current sink and reads about 4% of false cost.
     - The reference is a variant schematic with the whole loop removed, at ss and both IREF values.
     - make loop-cost removes the AMPLITUDE LOOP section of cells/xosc.spice (detector, copy, rest-current sink, coupling capacitors and bias chain) and runs the rneg bench at ss on both. In the run of 2026-12-23 the loop cost 0.44% at 9.5 and 10.5 uA, against the budget of 2%. tests/test_rneg.py refuses a section that misses part of the loop.
   * - 27
     - Tests of the duty post script at 45.0 and 44.9% would carry the limit into a judge of a row that signoff checks.
     - The tests expect the figure read from written waves within 0.02 points, pick floor and peak in both orders, and fail on a bad table.
     - tests/test_duty.py reads back written waves of 44.9, 45.0, 55.0 and 55.1% within 0.02 points, picks the floor and the drain-gate peak with unequal values in both orders, and fails on a missing, short, unsettled or garbled table and on a CLKOUT that does not toggle. isoplate/measure/duty.py prints figures and judges no row.

Review of the block layout
--------------------------

The design review, in its section Review of the block layout, read the plan's layout, benches and faults against the schematic block and found five cases, two of them checked with schematic runs. The core repair at schematic level covers findings 28, 29 and 31, and the block's layout findings 30 and 32.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Failing case
     - Fix in the design
     - Covered by
   * - 28
     - With VDDA and VDD ramped from 0 V and an IREF sink that stops at 0 V, the core stays at 0.011 uA at tt and 0.020 uA at ss, because PG follows VDDA up and nothing pulls it down. Every bench started from .op, which finds the biased state.
     - A start-up path on PG. The inverter XSP and XSN reads the IREF pin, and while the pin lies below its trip point (0.44 to 0.58 V) XSW pulls PG towards VSS. The pin runs at 0.83 V or more, so XSW is off at every operating point.
     - The powerup bench of signoff/xosc.toml and the locked row bias_start. On the first schematic the bench gave 0.011 uA at tt. In signoff run signoff/xosc.toml on 2026-12-24 the repaired core drew 221.44 to 245.01 uA at tt, ss and ff, both IREF values and both ramps, and make crossings on the same day held the row over 208 cases (220.27 uA at the least, sf, -40 C, 1.62 V). tests/test_core.py holds the path under 10 nA at 125 C, at ss with 1.62 V and at ff with 1.98 V, with the block running (0.39 and 0.41 nA in the inverter). On the block's twin, signoff run signoff/xosc.toml on 2026-12-24 met the row with 221.45 to 248.52 uA.
   * - 29
     - Through the ports, P2 over 22 times IREF was +0.36% at tt and +0.68% at ff without mismatch, because the loop's sinks and copies sat at other drain voltages than the devices they match and left P1 10.05 uA. Over 300 samples at ff the figure spanned -2.28 to +3.80%.
     - XMD, XMR and XMR2 each sit under an equal cascode with its gate on the pin, so the sinks match the detector to 0.1%. The nfets are 4/2 um and the pfets 2/4 um, for mismatch. A MOS capacitor on XPD's gate keeps the detector's pulses off the pin, on which the cascodes and the start-up path sit. The follower's sink XMS is twice XMB, so PG falls fast enough that the bias does not collapse at code 0, -40 C and 1.62 V, where the amplitude loop takes most of IREF.
     - The mirror bench measures P2 through the XI and XO ports with XI held at 0 V, and tests/test_core.py holds that figure to the device currents at tt within 0.05 points. make mc on 2026-12-24 gave -2.37 to 2.31% at tt, -1.91 to 2.04% at ss and -2.75 to 2.72% at ff over 300 samples. make loop-cost gave 0.75% against the budget of 2%. On the block's rc netlist, signoff run signoff/xosc.toml on 2026-12-24 gave -2.23 to 1.63% at tt over 40 samples.
   * - 30
     - The duty deck on Magic's rc netlists of the bank and the mirror runs at 79 s per simulated us, so the duty bench would take 79 min and one start-up run 40 min.
     - The transient rows run on a "c" twin of the block, held to the rc netlist by a second simulation. Devices take the fewest fingers that the latch-up limit allows, and the duty record starts near its settled state.
     - The twin xosc_tr runs the duty, startup and powerup benches on Magic's "c" netlist of the block. make twin-check on 2026-12-24, on the block as now drawn, held it to the rc netlist at tt (duty within 0.098 points, peak 0.91% higher at code 0 and 0.16% lower at code 31, floor and drive on the safe side), at 9.1 against 67.0 s per simulated us (note "Oscillator core", Twin and second simulation). In signoff run signoff/xosc.toml on the same day duty and start-up took 8.7 min of wall time together. On the schematic, the five wide devices went from 402 fingers to 79, which moved Rneg at ss by +1.0% and the mirror's mean + 3 sigma at ff by 0.08 points, and the duty record went from 30 to 13.5 us a code (note "Oscillator core", sections Finger counts and Transients on the low-Q crystal).
   * - 31
     - Element initial conditions need uic in ngspice 45, and with uic every other node starts at 0 V, the bias in its dead state and the off switch drains at -0.50 V.
     - No uic. A current source across the crystal's motional inductance holds a motional current at the operating point and falls to zero within 1 ns of t = 0.
     - The duty bench. make record-study on 2026-12-24 applied the post script's settling test to every shorter record of 20 us runs at tt, ss and ff and both codes. The longest needed was 10.5 us (ss, code 31), and the bench takes 13.5 us, a quarter more rounded up. The post script's settling test passed in every run of the bench since.
   * - 32
     - The bank's XO line ends 232 um from its XI line, which breaks the 3 Ohm wiring budget and the symmetry of XI and XO with the core at one end.
     - The bank brings its XO line to the XI end, mirrored about the channel's axis.
     - Bank done, block open (plan, Block layout, Floorplan). Both bank pins are at the left end of the channel, XI at (-6.40, 1.85) um and XO at (-6.40, -1.85) um, and tests/test_bank.py holds them and the mirrored lines (note "Load bank", Top plates). In make bank-wiring on 2026-12-24 XI was 1.53 Ohm and XO 1.50 Ohm to their units, as before the move, and signoff run signoff/xosc.toml on the same day met every load row, with C1 against C2 at 0.021% at worst, and caught unit_removed, msb_miswired and guard_ring_deleted. In the block the core's XI and XO pads are mirror images about the channel's axis and the two routes are a mirrored pair. make block-wiring on 2026-12-24 gave 1.53 and 1.50 Ohm to the bank's plates, and paths into the core far over budget (pending row unbuilt:layout:xosc).

Review of the twin cell
-----------------------

The design review, in its section Review of the twin cell, read the revised plan and found two more cases with short power-up runs on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Failing case
     - Fix in the design
     - Covered by
   * - 33
     - Twelve power-up transients at a 10 ns step over 110 us would take about 90 CPU-minutes on Magic's rc netlist, and the 1 ms ramp about 70 min, past signoff's 30 minutes a run.
     - The powerup bench limits its step and runs on the twin.
     - On the schematic the bench's step limit was 1 us, and the twelve runs took 10 s each at the most and 94 s in all. On the twin 1 us steps ran away numerically, so the step is 0.1 us with a truncation tolerance of 1. In signoff run signoff/xosc.toml on 2026-12-24 the twelve runs on the twin took 501 s at the most and 830 s in all, and in a second run, with the deck's own shunt to ground and other runs sharing the cores, 562 s and 906 s, past the budget of 5 min (pending row unbuilt:layout:xosc).
   * - 34
     - A start-up pfet from PG to VSS gated by VB stops near 1.0 V on PG, so P1 stays far below IREF, and the core drew 0.33 uA at tt 100 us after a 10 us ramp.
     - The path senses the IREF pin, which runs at 0.83 V or more and sits at 0 V in the dead state, and lets go only when the inverter on the pin trips.
     - The powerup bench and row bias_start, as for finding 28, at tt, ss and ff and the 52 crossings of make crossings.
