import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from isoplate import models
from isoplate.measure import MeasureError, run
from isoplate.measure import wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"
MIRROR_BIAS = ROOT / "build" / "signoff" / "matched" / "netlists" / "mirror_bias.spice"


def netlist(name):
    return wiring.parse((CASES / f"{name}.spice").read_text())


def command(*args):
    return subprocess.run([sys.executable, "-m", "isoplate.measure.wiring", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# PARSING
def test_parse_reads_devices_and_wiring():
    devices, resistors = netlist("chain")
    assert devices == [wiring.Device("X0", ["XI__t2", "BOT"], "sky130_fd_pr__cap_mim_m3_1",
                                     {"l": "14.3", "w": "14.3"})]
    # the substrate resistors and the capacitor are left out
    assert [wire.ohm for wire in resistors] == [0.5, 2, 2, 1.5]


def test_scale_suffix():
    assert wiring.number("1m") == pytest.approx(1e-3)
    assert wiring.number("2.5meg") == pytest.approx(2.5e6)
    assert wiring.number("1e15") == 1e15
    assert wiring.number("1x") is None


# HAND CALCULATIONS
def test_series_chain_is_the_sum():
    devices, resistors = netlist("chain")
    sinks = wiring.terminals(devices, "cap_mim", 0, "XI")
    assert sinks == {"XI__t2": pytest.approx(14.45 ** 2)}
    # 0.5 + 2 || 2 + 1.5
    assert wiring.effective(resistors, "XI", sinks) == pytest.approx((3.0, 3.0), rel=1e-12)


def test_symmetric_tee():
    """VSS -1- mid, then 2 Ohm to each of two sinks.

    With sink shares fa and fb, 1 A crosses R0 and fa, fb cross the arms, so P/I^2 = R0 + (fa^2 + fb^2) R1.
    Equal shares give 1 + 2/2 = 2 Ohm. One sink alone sees R0 + R1 = 3 Ohm.
    """
    devices, resistors = netlist("tee")
    sinks = wiring.terminals(devices, "nfet", 2, "VSS")
    assert sinks == {"VSS__a": 2, "VSS__b": 2}
    assert wiring.effective(resistors, "VSS", sinks) == pytest.approx((2.0, 3.0), rel=1e-12)


def test_tee_with_unequal_shares_is_the_same_in_both_orders():
    """Shares 1/4 and 3/4 give 1 + (1/16 + 9/16) 2 = 2.25 Ohm either way round."""
    _, resistors = netlist("tee")
    first = wiring.effective(resistors, "VSS", {"VSS__a": 1, "VSS__b": 3})
    second = wiring.effective(resistors, "VSS", {"VSS__a": 3, "VSS__b": 1})
    assert first == pytest.approx((2.25, 3.0), rel=1e-12)
    assert second == pytest.approx(first, rel=1e-12)


def test_ladder_with_unequal_shares_depends_on_the_order():
    """XO -1- n1 -1- n2 -1- n3 with shares f1, f2, f3: P/I^2 = 1 + (f2 + f3)^2 + f3^2.

    Plates of 1, 2 and 2 + 3 (w + 0.15)(l + 0.15) give shares 1/8, 2/8, 5/8 and 1 + 49/64 + 25/64 = 2.15625 Ohm.
    The same weights the other way round give 1 + 9/64 + 1/64 = 1.15625 Ohm. The far end is 3 Ohm in both.
    """
    devices, resistors = netlist("ladder")
    sinks = wiring.terminals(devices, "cap_mim_m3_1", 0, "XO")
    assert sinks == pytest.approx({"XO__n1": 1, "XO__n2": 2, "XO__n3": 5})
    assert wiring.effective(resistors, "XO", sinks) == pytest.approx((2.15625, 3.0), rel=1e-12)
    reversed_sinks = {"XO__n1": 5, "XO__n2": 2, "XO__n3": 1}
    assert wiring.effective(resistors, "XO", reversed_sinks) == pytest.approx((1.15625, 3.0), rel=1e-12)


def test_sink_on_the_port_counts_zero():
    """Half the current leaves at the port itself, so P/I^2 = (1/2)^2 (1 + 2) = 0.75 Ohm."""
    _, resistors = netlist("tee")
    assert wiring.effective(resistors, "VSS", {"VSS": 1}) == (0.0, 0.0)
    assert wiring.effective(resistors, "VSS", {"VSS": 1, "VSS__a": 1}) == pytest.approx((0.75, 3.0), rel=1e-12)


def test_gate_condition_picks_the_trim_switch():
    devices, resistors = netlist("tee")
    sinks = wiring.terminals(devices, "nfet", 2, "VSS", {1: "^TRIM"})
    assert sinks == {"VSS__a": 2}
    assert wiring.effective(resistors, "VSS", sinks) == pytest.approx((3.0, 3.0), rel=1e-12)


# SECOND SIMULATION
def test_mesh_against_ngspice(tmp_path):
    """The mesh in an .op with 1 A into VSS and each sink drawing its share, under signoff's .spiceinit."""
    devices, resistors = netlist("mesh")
    sinks = wiring.terminals(devices, "nfet", 2, "VSS", {1: "^TRIM"})
    assert sinks == {"VSS__n2": 1, "VSS__n4": 3, "VSS__n3": 0.5}
    total = sum(sinks.values())

    nodes = sorted({wire.a for wire in resistors} | {wire.b for wire in resistors})
    deck = ["* mesh with the sinks' currents", "Vport VSS 0 dc 0"]
    deck += [f"R{index} {wire.a} {wire.b} {wire.ohm!r}" for index, wire in enumerate(resistors)]
    deck += [f"I{index} {node} 0 dc {share / total!r}" for index, (node, share) in enumerate(sinks.items())]
    deck += [".control", "set numdgt=12", "op", "print i(vport)", *[f"print v({node})" for node in nodes],
             ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(models.spiceinit())
    (tmp_path / "mesh.sp").write_text("\n".join(deck) + "\n")
    simulated = subprocess.run(["ngspice", "-b", "mesh.sp"], cwd=tmp_path, capture_output=True, text=True,
                               env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    found = figures(re.sub(r"^(?:v|i)\((\w+)\)", r"\1", simulated.stdout, flags=re.M))
    assert set(found) >= {node.lower() for node in nodes} | {"vport"}, simulated.stdout

    volts = {node: found[node.lower()] for node in nodes}
    power = sum((volts[wire.a] - volts[wire.b]) ** 2 / wire.ohm for wire in resistors)
    current = found["vport"]
    assert abs(current) == pytest.approx(1.0, rel=1e-9)
    resistance, worst = wiring.effective(resistors, "VSS", sinks)
    assert resistance == pytest.approx(power / current ** 2, rel=1e-6)
    assert 0 < resistance < worst


# REAL EXTRACTION
def test_mirror_bias_sources_from_s():
    if not MIRROR_BIAS.exists():
        pytest.fail(f"{MIRROR_BIAS.relative_to(ROOT)} is missing; run make signoff to extract it")
    devices, resistors = wiring.parse(MIRROR_BIAS.read_text())
    sinks = wiring.terminals(devices, "pfet", 2, "S", {1: "^IN$"})
    assert len(sinks) > 1
    resistance, worst = wiring.effective(resistors, "S", sinks)
    assert math.isfinite(resistance) and 0 < resistance < 100
    assert resistance <= worst


# COMMAND LINE
@pytest.mark.parametrize("budget, over", [(2.999, 1), (3.001, 0)])
def test_budget_just_past_and_just_inside(budget, over):
    result = command(CASES / "chain.spice", "--budget", budget, "--path", "xi:XI:cap_mim:0")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"xi_ohm": 3.0, "xi_worst_ohm": 3.0, "wiring_over_budget": over})


def test_several_paths_and_a_gate_condition():
    result = command(CASES / "tee.spice", "--budget", 3, "--path", "all:VSS:nfet:2", "--path", "ret1:VSS:nfet:2:1=^TRIM")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["all_ohm = 2.00000", "all_worst_ohm = 3.00000", "ret1_ohm = 3.00000",
                                          "ret1_worst_ohm = 3.00000", "wiring_over_budget = 0"]


def test_missing_netlist_fails(tmp_path):
    result = command(tmp_path / "absent.spice", "--path", "xi:XI:cap_mim:0")
    assert result.returncode == 1
    assert result.stderr.startswith("error: netlist") and "not read" in result.stderr


@pytest.mark.parametrize("path, message", [
    ("xi:XI:cap_mim", "is not LABEL:PORT:MODEL:POSITION"),
    ("xi:XI:cap_mim:top", "position 'top' is not a whole number"),
    ("xi:XI:cap_mim:0:gate", "'gate' is not POS=REGEX"),
    ("xi:XI:cap_mim:0:1=(", "regex '(' of terminal 1"),
])
def test_garbled_path_fails(capsys, path, message):
    with pytest.raises(SystemExit) as stop:
        run(wiring.main, [str(CASES / "chain.spice"), "--path", path])
    assert stop.value.code == 1
    assert message in capsys.readouterr().err


# BAD INPUTS
def wrapped(*lines):
    return "\n".join([".subckt bad XO BOT", "R0 XO XO__n1 1", *lines, ".ends bad"]) + "\n"


@pytest.mark.parametrize("text, message", [
    (wrapped("R1 XO__n1 XO__n2"), "resistor R1 has no value"),
    (wrapped("R1 XO__n1 XO__n2 1.5x"), "resistor R1 value '1.5x' is not a number"),
    (wrapped("R1 XO__n1 XO__n2 -2"), "resistor R1 is -2 Ohm"),
    (wrapped("R1 XO__n1 XO__n2 0"), "resistor R1 is 0 Ohm"),
    (wrapped("X1 w=1 l=1"), "device X1 has no nodes and model"),
    (wrapped("X1 XO__n1 BOT sky130_fd_pr__cap_mim_m3_1 w=1 2"), "has '2' among its parameters"),
    (wrapped("Q1 XO__n1 BOT XO npn"), "Q1 is not a device, resistor or capacitor"),
    ("R0 XO XO__n1 1\n", "R0 is outside the .subckt"),
    ("* nothing\n", "no .subckt"),
    (".subckt bad XO\nR0 XO XO__n1 1\n", "has no .ends"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        wiring.parse(text)


def test_sink_off_the_network_fails():
    text = (CASES / "ladder.spice").read_text()
    lost = text.replace(".ends", "X9 XO__lost BOT sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends")
    devices, resistors = wiring.parse(lost)
    with pytest.raises(MeasureError, match="sink XO__lost is not connected to port XO"):
        wiring.effective(resistors, "XO", wiring.terminals(devices, "cap_mim", 0, "XO"))

    island = lost.replace(".ends", "R9 XO__lost XO__far 1\n.ends")
    devices, resistors = wiring.parse(island)
    with pytest.raises(MeasureError, match="sink XO__lost is not connected to port XO"):
        wiring.effective(resistors, "XO", wiring.terminals(devices, "cap_mim", 0, "XO"))


def test_port_off_the_network_fails():
    _, resistors = netlist("ladder")
    with pytest.raises(MeasureError, match="port XQ is on no resistor"):
        wiring.effective(resistors, "XQ", {"XO__n1": 1})


def test_missing_node_fails_on_the_command_line(tmp_path):
    text = (CASES / "ladder.spice").read_text()
    (tmp_path / "lost.spice").write_text(text.replace(".ends", "X9 XO__lost BOT sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends"))
    result = command(tmp_path / "lost.spice", "--path", "xo:XO:cap_mim:0")
    assert result.returncode == 1
    assert "error: sink XO__lost is not connected to port XO" in result.stderr


@pytest.mark.parametrize("name, args, message", [
    ("ladder", ("nfet", 2, "XO"), "no nfet device has terminal 2 on net XO"),
    ("tee", ("nfet", 2, "VSS", {1: "^TRIM1"}), "no nfet device has terminal 2 on net VSS, 1=^TRIM1"),
    ("tee", ("nfet", 4, "VSS"), "X0 (sky130_fd_pr__nfet_01v8) has 4 terminals, and terminal 4 was asked for"),
])
def test_empty_or_impossible_selection_fails(name, args, message):
    devices, _ = netlist(name)
    with pytest.raises(MeasureError, match=re.escape(message)):
        wiring.terminals(devices, *args)


def test_device_without_a_weight_rule_fails():
    devices, _ = wiring.parse(wrapped("X1 XO__n1 BOT sky130_fd_pr__res_xhigh_po w=0.35 l=2"))
    with pytest.raises(MeasureError, match="no weight rule for model sky130_fd_pr__res_xhigh_po"):
        wiring.terminals(devices, "res", 0, "XO")
    devices, _ = wiring.parse(wrapped("X1 XO__n1 BOT sky130_fd_pr__cap_mim_m3_1 w=2"))
    with pytest.raises(MeasureError, match="has no l"):
        wiring.terminals(devices, "cap_mim", 0, "XO")


def test_swapped_drain_and_source_are_both_taken(tmp_path):
    # Magic may write a switch's source first; 0+2 takes VSS wherever it sits.
    text = (CASES / "tee.spice").read_text().replace("X1 D2 EN VSS__b VSS", "X1 VSS__b EN D2 VSS")
    path = tmp_path / "swapped.spice"
    path.write_text(text)
    either = figures(command(path, "--path", "both:VSS:nfet:0+2").stdout)
    assert float(either["both_ohm"]) == pytest.approx(2.0)
    one = figures(command(path, "--path", "one:VSS:nfet:2").stdout)
    assert float(one["one_ohm"]) == pytest.approx(3.0)
