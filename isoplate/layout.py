from dataclasses import dataclass, field

import klayout.db as kdb

from isoplate import tech


@dataclass
class Pin:
    net: str
    layer: str
    box: kdb.Box


@dataclass
class Drawn:
    """Shapes of one generator call, in database units, with its pins and SPICE lines."""

    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    spice: str = ""
    marks: dict = field(default_factory=dict)  # named boxes, such as a ring's inner edge

    def add(self, layer, left, bottom, right, top):
        if layer not in tech.LAYERS:
            raise ValueError(f"unknown layer '{layer}'")
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        for value in (left, bottom, right, top):
            if value % tech.GRID:
                raise ValueError(f"{layer} edge at {tech.um(value):.4f} um is off the grid")
        box = kdb.Box(left, bottom, right, top)
        self.shapes.append((layer, box))
        return box

    def pin(self, name, layer, box, net=None):
        self.pins[name] = Pin(net or name, layer, box)

    def bbox(self, layers=None):
        box = kdb.Box()
        for layer, shape in self.shapes:
            if layers is None or layer in layers:
                box += shape
        return box

    def transformed(self, trans):
        """The same drawing under a klayout.db.Trans, pins and marks included."""
        drawn = Drawn([(layer, box.transformed(trans)) for layer, box in self.shapes], spice=self.spice)
        drawn.marks = {name: box.transformed(trans) for name, box in self.marks.items()}
        for name, pin in self.pins.items():
            drawn.pins[name] = Pin(pin.net, pin.layer, pin.box.transformed(trans))
        return drawn

    def moved(self, dx, dy):
        if dx % tech.GRID or dy % tech.GRID:
            raise ValueError("a move must keep every edge on the grid")
        return self.transformed(kdb.Trans(dx, dy))

    def mirrored(self, axis):
        """Mirror image about the vertical line x = axis, in database units."""
        return self.transformed(kdb.Trans(kdb.Trans.M90, 2 * axis, 0))

    def renamed(self, names):
        """The same shapes with pins renamed by a {old: new} table; pins not in it keep their names."""
        renamed = Drawn(list(self.shapes), spice=self.spice, marks=dict(self.marks))
        for name, pin in self.pins.items():
            renamed.pins[names.get(name, name)] = Pin(names.get(name, pin.net), pin.layer, pin.box)
        return renamed

    def merge(self, other):
        shared = sorted(set(self.pins) & set(other.pins))
        if shared:
            raise ValueError(f"both parts hold a pin named {', '.join(shared)}")
        self.shapes.extend(other.shapes)
        self.pins.update(other.pins)
        if other.spice:
            self.spice = "\n".join(line for line in (self.spice, other.spice) if line)
        return self


def write_gds(path, name, drawn, ports, labels=None):
    """Write one flat top cell with each port labelled on its metal, and inner nets named by {text: (layer, box)}
    labelled without a pin."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(name)

    for layer_name in sorted({layer for layer, _ in drawn.shapes}):
        index = layout.layer(*tech.LAYERS[layer_name])
        region = kdb.Region([box for layer, box in drawn.shapes if layer == layer_name])
        region.merge()
        for polygon in sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, str(p))):
            top.shapes(index).insert(polygon)

    # LABELS
    for port in ports:
        if port not in drawn.pins:
            raise ValueError(f"{name}: port {port} has no pin")
        pin = drawn.pins[port]
        if pin.layer not in tech.LABELS:
            raise ValueError(f"{name}: port {port} is on {pin.layer}, not on a metal")
        top.shapes(layout.layer(*tech.PINS[pin.layer])).insert(pin.box)
        box = pin.box
        point = kdb.Point(box.left + tech.snap(box.width() // 2), box.bottom + tech.snap(box.height() // 2))
        text = kdb.Text(port, kdb.Trans(point))
        top.shapes(layout.layer(*tech.LABELS[pin.layer])).insert(text)

    for text_value, (layer_name, box) in sorted((labels or {}).items()):
        if layer_name not in tech.LABELS:
            raise ValueError(f"{name}: label {text_value} is on {layer_name}, not on a metal")
        point = kdb.Point(box.left + tech.snap(box.width() // 2), box.bottom + tech.snap(box.height() // 2))
        top.shapes(layout.layer(*tech.LABELS[layer_name])).insert(kdb.Text(text_value, kdb.Trans(point)))

    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "isoplate"
    layout.write(str(path), options)
