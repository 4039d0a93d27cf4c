import math
from dataclasses import dataclass
from pathlib import Path

from isoplate import spice

ELEMENTS = {"Lm": "l", "Cm": "c", "Rm": "r", "C0": "c"}


@dataclass
class Crystal:
    """Motional branch (Lm, Cm, Rm) in series from A to B, with C0 across it, in henry, farad and Ohm."""

    lm: float
    cm: float
    rm: float
    c0: float

    def series_hz(self):
        return 1 / (2 * math.pi * math.sqrt(self.lm * self.cm))

    def q(self):
        return 2 * math.pi * self.series_hz() * self.lm / self.rm


def read(path):
    """The crystals of a case file, by subcircuit name. Each must hold exactly Lm, Cm, Rm and C0."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"crystal case {path} not read: {error.strerror}") from error
    crystals = {}
    name = None
    values = {}
    for line in spice.lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) != 4:
                raise ValueError(f"crystal case {path}: {line!r} is not '.subckt NAME A B'")
            name, values = words[1], {}
            nodes = {"Lm": (words[2], "m1"), "Cm": ("m1", "m2"), "Rm": ("m2", words[3]), "C0": (words[2], words[3])}
        elif keyword == ".ends":
            missing = [element for element in ELEMENTS if element not in values]
            if name is None or missing:
                raise ValueError(f"crystal case {path}: {name or '.ends'} has no {', '.join(missing) or 'subcircuit'}")
            crystals[name] = Crystal(values["Lm"], values["Cm"], values["Rm"], values["C0"])
            name = None
        elif name is None:
            raise ValueError(f"crystal case {path}: {line!r} lies outside a subcircuit")
        else:
            element = words[0]
            if element not in ELEMENTS or element in values:
                raise ValueError(f"crystal case {path}: {name} holds {element!r}, not one each of Lm, Cm, Rm and C0")
            if len(words) != 4 or tuple(words[1:3]) != nodes[element]:
                raise ValueError(f"crystal case {path}: {line!r} is not {element} between {' and '.join(nodes[element])}")
            try:
                value = spice.number(words[3])
            except ValueError:
                raise ValueError(f"crystal case {path}: {element} of {name} is {words[3]!r}, not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"crystal case {path}: {element} of {name} is {words[3]}, not positive")
            values[element] = value
    if name is not None:
        raise ValueError(f"crystal case {path}: {name} has no .ends")
    if not crystals:
        raise ValueError(f"crystal case {path} holds no crystal")
    return crystals
