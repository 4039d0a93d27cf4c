import re
from dataclasses import dataclass, field


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def lines(text):
    """Logical lines of a deck: comments dropped, continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "mil": 25.4e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * scale.get(found.group(2) or "", 1.0)


def size_text(value):
    """A size in um as the schematics write it, to the nanometre without trailing zeros."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def parse(text):
    """Subcircuits of a deck, by name, with their X instances."""
    circuits = {}
    current = None
    for line in lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise ValueError(f".subckt {words[1]} inside {current.name}")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word])
        elif head == ".ends":
            if not current:
                raise ValueError(".ends without .subckt")
            circuits[current.name] = current
            current = None
        elif head.startswith("x"):
            if not current:
                raise ValueError(f"instance outside a subcircuit: {line!r}")
            nodes = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = number(value)
            if "m" in params and not nodes[-1].startswith("sky130_fd_pr__"):
                raise ValueError(f"{words[0]}: m= on a subcircuit of our own; repeat the instance")
            current.instances.append(Instance(words[0], nodes[:-1], nodes[-1], params))
        elif head.startswith("."):
            continue
        else:
            raise ValueError(f"line not read: {line!r}")
    if current:
        raise ValueError(f".subckt {current.name} has no .ends")
    return circuits
