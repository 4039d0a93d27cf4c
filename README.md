# isoplate

isoplate is a Python library of SKY130 layout generators written on klayout.db. Each generator draws a device or structure from layers on the 5 nm grid, returns its pins and the SPICE line of what it drew, and raises `ValueError` naming the rule for a size below a rule, off the grid or negative. The library is to be proved on a 16 MHz Pierce crystal-oscillator core with two trimmed MIM load banks. Release 1 holds the primitives below.

| Module | Contents |
|---|---|
| `isoplate/tech.py` | layers, grid, every rule value a generator uses (by its rule name), the kit's model bins and the sizes that ngspice's model check refuses |
| `isoplate/via.py` | `via_stack(bottom, top, width, height)`, li1 up to met4, largest legal centred cut array per level |
| `isoplate/mos.py` | `mos(kind, w, l, nf)`, nfet_01v8 and pfet_01v8 with shared diffusion, gate strap and met1 rails |
| `isoplate/guard.py` | `ptap_ring` and `nwell_ring`, closed rings around a box, one net each |
| `isoplate/structures.py` | the test structures of `cells/`: a MOS device in its ring, a via stack on a drain, a lone ring |
| `isoplate/layout.py` | the shape container and the GDS writer with port labels |
| `isoplate/spice.py` | reader for the SPICE subset of our schematics |

## Set-up and use

Two commands do all set-up on a fresh machine. Each makes a virtual environment in `.venv` with the Python packages of `pyproject.toml`, and builds every layout into `build/`.

```
make signoff    # build every layout and sign off signoff/primitives.toml
make test       # the same sign-off, the open items, then pytest
```

`make` alone builds the layouts. `.ci/run` calls `make test` on a clean clone.

The flow needs these tools on the machine, which no package registry serves:

- `signoff`, the project's sign-off command. It runs the kit's KLayout DRC deck and Magic's full rules, matches each layout against its schematic with netgen, and extracts it with Magic. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- Magic, netgen, KLayout and ngspice, which `signoff` calls.
- The SKY130 kit (`sky130A`) under `$PDK_ROOT`. `tech.py` reads the model bins from its model files.

The Python packages (klayout, numpy, scipy, pytest) come from PyPI at the versions pinned in `pyproject.toml`.

## Test cells

Each test cell has a generator script in `cells/` and a hand-written schematic `cells/<cell>.spice`. The ports are labelled on metal in the top cell.

| Cell | Generator | Contents |
|---|---|---|
| `nfet_0p42x0p15`, `nfet_2x0p15_nf4`, `nfet_1x8` | `cells/mos_cell.py` | nfet_01v8 at W/L 0.42/0.15, 2/0.15 in 4 fingers and 1/8 um, in a p-tap ring |
| `pfet_0p42x0p15`, `pfet_2x0p15_nf4`, `pfet_1x8` | `cells/mos_cell.py` | pfet_01v8 at the same sizes, in an n-well ring |
| `nfet_80x0p5_nf16`, `pfet_16x4_nf4` | `cells/mos_cell.py` | the sizes planned for the Pierce nfet (80/0.5 um in 16 fingers) and the bias mirror (16/4 um in 4 fingers) |
| `via_li1_met4` | `cells/via_cell.py` | a 1 x 1 um stack from li1 to met4 on the drain of a small nfet, with D labelled on met4 |
| `ptap_ring`, `nwell_ring` | `cells/ring_cell.py` | lone rings around an empty 2 x 2 um box |

The two lone rings hold no device, and signoff's LVS refuses a schematic without one. Their LVS items therefore stand open in `signoff/pending` with a reason that starts with `tool:`, and `tests/test_guard.py` traces each ring as one closed net under its label instead.

## Model limits

ngspice aborts on some sizes that DRC accepts, because BSIM4 refuses a binned parameter such as Pclm that comes out negative. `mos()` therefore rejects a finger outside the kit's model bins, and a size at which the parameter check fails at any of the five process corners. The bins where that can happen are tabulated in `isoplate/model_limits.csv`, which `make model-limits` writes with `scripts/model_limits.py` from the coefficients that ngspice reports. `tests/test_model_limits.py` rebuilds the table and runs ngspice on sizes on both sides of each refused region.

## Performance

`make bench` builds every primitive test cell 20 times, GDS write included, and prints the median time of each. On this project's 8-core machine (AMD EPYC, load average under 1.2) it printed a total of 42.3 ms for the eleven cells, from 1.4 ms for a lone ring to 13.3 ms for `nfet_80x0p5_nf16` with its 825 shapes.

## Open items

Every row, cell, bench, view and fault that is not built or met yet stands in `signoff/pending`, which CI prints. The locked copy of the specification's limits and corners lives in `signoff/*.limits.toml` and must equal the shared lock.
