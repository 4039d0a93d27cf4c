import pytest

from isoplate import spice

DECK = """\
* two fingers
.subckt pair D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2
.ends
"""


# READING
def test_parse_reads_subckt_ports():
    (circuit,) = spice.parse(DECK).values()
    assert circuit.name == "pair"
    assert circuit.ports == ["D", "G", "S", "B"]


def test_parse_reads_instance():
    (instance,) = spice.parse(DECK)["pair"].instances
    assert instance.name == "XM1"
    assert instance.nets == ["D", "G", "S", "B"]
    assert instance.model == "sky130_fd_pr__nfet_01v8"
    assert instance.params == pytest.approx({"w": 1.0, "l": 0.15, "nf": 2.0})


def test_parse_joins_continuation():
    deck = ".subckt pair D G\n+ S B\nXM1 D G S B\n+ sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15 nf=2\n.ends\n"
    circuit = spice.parse(deck)["pair"]
    assert circuit.ports == ["D", "G", "S", "B"]
    assert circuit.instances[0].model == "sky130_fd_pr__nfet_01v8"
    assert circuit.instances[0].params == pytest.approx({"w": 1.0, "l": 0.15, "nf": 2.0})


# BAD DECKS
def test_parse_rejects_garbled_line():
    with pytest.raises(ValueError, match="line not read"):
        spice.parse(".subckt pair A B\nR1 a b\n.ends\n")


def test_parse_rejects_missing_ends():
    with pytest.raises(ValueError, match="no .ends"):
        spice.parse(".subckt pair D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_parse_rejects_multiplier_on_own_subckt():
    with pytest.raises(ValueError, match="m= on a subcircuit of our own"):
        spice.parse(".subckt top A B\nX1 A B pair m=2\n.ends\n")


def test_parse_accepts_multiplier_on_kit_device():
    deck = ".subckt top D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends\n"
    assert spice.parse(deck)["top"].instances[0].params["m"] == 2


# NUMBERS
@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("0.15", 0.15), ("1e-6", 1e-6), ("3meg", 3e6), ("10pF", 1e-11)])
def test_number_reads_suffix(text, value):
    assert spice.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text, value", [("1t", 1e12), ("2mil", 50.8e-6)])
def test_number_reads_tera_and_mil(text, value):
    assert spice.number(text) == pytest.approx(value)
