import csv
import os
import re
import struct
from functools import lru_cache
from pathlib import Path

from isoplate import tech
from isoplate.spice import size_text

MODELS = {"nfet_01v8": "nshort_model", "pfet_01v8": "pshort_model"}
CORNERS = ["tt", "ss", "ff", "sf", "fs"]

# the lines of the .spiceinit that signoff writes for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

SCALE = 1e-6  # the kit's .option scale: sizes on instance lines are in um


def spiceinit(model_check=False):
    """The .spiceinit text that signoff uses, with ngspice's model check turned back on where asked."""
    lines = [line for line in SPICEINIT if not (model_check and line == "set ng_nomodcheck")]
    return "\n".join(lines) + "\n"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A"


def library():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def single(value):
    """A double rounded to single precision, as a C float holds it."""
    return struct.unpack("f", struct.pack("f", value))[0]


# BINS
@lru_cache(maxsize=None)
def cards(kind):
    """(lmin, lmax, wmin, wmax) in metres, as written, of every bin of the kit's model for a device, in file order."""
    short = tech.device_name(kind)
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise RuntimeError(f"kit model file missing: {path}")
    name = MODELS[short]
    found = []
    for block in re.split(r"^\.model\s+", path.read_text(), flags=re.M)[1:]:
        number = re.match(rf"{name}\.(\d+)\s", block)
        if not number:
            continue
        head = block[:400]
        edges = []
        for key in ("lmin", "lmax", "wmin", "wmax"):
            value = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", head)
            if not value:
                raise RuntimeError(f"{name}: bin without {key} in {path}")
            edges.append(float(value.group(1)))
        if int(number.group(1)) != len(found) + 1:
            raise RuntimeError(f"{name}.{number.group(1)} is out of order in {path}")
        found.append(tuple(edges))
    if not found:
        raise RuntimeError(f"no bins of {name} in {path}")
    return tuple(found)


def model_bins(kind):
    """(lmin, lmax, wmin, wmax) in um of every bin, numbered from 1 in file order."""
    return tuple(tuple(round(edge / SCALE, 6) for edge in card) for card in cards(kind))


def taken_bin(kind, w, l, nf=1):
    """Number of the bin that ngspice takes for an instance line w, l, nf (um) under signoff's set-up, or None.

    Under ngbehavior=hsa ngspice drops every bin card that cannot hold the instance before it binds one. That
    test takes the finger width as scale * w / nf and the length as scale * l in single precision, and holds a
    size when min <= size < max on both axes. A size that rounds below an edge therefore falls to the lower bin
    or, below the lowest wmin and at the top edges of the last bins, to none.
    """
    scale = single(SCALE)
    width = single(single(scale * single(w)) / single(nf))
    length = single(scale * single(l))
    holding = [number for number, (lmin, lmax, wmin, wmax) in enumerate(cards(kind), 1)
               if single(lmin) <= length < single(lmax) and single(wmin) <= width < single(wmax)]
    if len(holding) > 1:
        raise RuntimeError(f"{kind}: bins {holding} overlap at w = {w}, l = {l}, nf = {nf}")
    return holding[0] if holding else None


# MODEL CHECK TABLE
LIMITS = Path(__file__).with_name("model_limits.csv")
LIMIT_COLUMNS = ["device", "corner", "bin", "lmin", "lmax", "wmin", "wmax", "lint", "wint", "xl", "xw",
                 "parameter", "sign", "p0", "pl", "pw", "pp"]


@lru_cache(maxsize=None)
def model_limits(path=LIMITS):
    """Bins in which a BSIM4 parameter check can refuse a size, as tabulated by scripts/model_limits.py."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames != LIMIT_COLUMNS:
            raise RuntimeError(f"{Path(path).name}: columns {reader.fieldnames} are not {LIMIT_COLUMNS}")
        rows = list(reader)
    if not rows:
        raise RuntimeError(f"{Path(path).name} holds no rows")
    parsed = []
    for number, row in enumerate(rows, 1):
        try:
            values = {key: float(row[key]) for key in LIMIT_COLUMNS[3:11] + LIMIT_COLUMNS[13:]}
            values["bin"] = int(row["bin"])
        except (TypeError, ValueError):
            raise RuntimeError(f"{Path(path).name}: row {number} is not readable: {row}")
        if row["device"] not in MODELS or row["corner"] not in CORNERS or row["sign"] not in ("positive", "non-negative"):
            raise RuntimeError(f"{Path(path).name}: row {number} names an unknown device, corner or sign: {row}")
        parsed.append({**row, **values})
    return tuple(parsed)


def binned_check(sign, p0, pl, pw, pp, length, width):
    """A binned BSIM4 parameter at an effective length and width (m), and whether it fails its check."""
    terms = [p0, pl / length, pw / width, pp / (length * width)]
    value = sum(terms)
    # showmod prints six digits, so each coefficient is known to half a unit of the sixth; a value within
    # that bound of the limit counts as failing
    margin = 5e-6 * sum(abs(term) for term in terms)
    return value, (value <= margin if sign == "positive" else value < margin)


def effective(row, l, w):
    """Effective length and width (m) of a drawn l and w (um), with the offsets of a bin's row, as BSIM4 bins them."""
    return l * SCALE + row["xl"] - 2 * row["lint"], w * SCALE + row["xw"] - 2 * row["wint"]


def model_faults(kind, finger, l, number):
    """(corner, parameter, value) for each check that ngspice fails in bin number on a finger of finger x l um."""
    short = tech.device_name(kind)
    faults = []
    for row in model_limits():
        if row["device"] != short or row["bin"] != number:
            continue
        length, width = effective(row, l, finger)
        value, failing = binned_check(row["sign"], row["p0"], row["pl"], row["pw"], row["pp"], length, width)
        if failing:
            faults.append((row["corner"], row["parameter"], value))
    return faults


# SIZES
def check_size(kind, w, l, nf):
    """Raise ValueError unless ngspice runs the device at every corner, as drawn and as extracted, in one bin.

    The schematic line holds w and nf, and Magic writes each finger as its own device of width w/nf.
    """
    short = tech.device_name(kind)
    finger = round(w / nf, 6)
    size = f"{short} w = {size_text(w)}, l = {size_text(l)} um, nf = {nf}"
    drawn = taken_bin(short, w, l, nf)
    if drawn is None:
        raise ValueError(f"{size}: no model bin holds this finger width and length as ngspice bins them (in single "
                         f"precision, from each bin's minimum up to but not including its maximum), so ngspice "
                         f"stops with 'could not find a valid modelname'")
    extracted = taken_bin(short, finger, l, 1)
    if extracted is None:
        raise ValueError(f"{size}: no model bin holds a finger of {size_text(finger)} um as extracted")
    if extracted != drawn:
        raise ValueError(f"{size}: the schematic line takes bin {drawn} and each extracted finger of "
                         f"{size_text(finger)} um takes bin {extracted}, so the two views would simulate different models")
    faults = model_faults(short, finger, l, drawn)
    if faults:
        corner, parameter, value = faults[0]
        raise ValueError(f"{size}: bin {drawn} fails ngspice's model check at {corner} ({parameter} = {value:.3g} "
                         f"by the table, not clear of its limit), so ngspice aborts there with the check on and "
                         f"runs on a wrong model without it")
    return drawn
