import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from isoplate.measure import MeasureError, blockwiring, wiring

from printed import figures

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "blockwiring"
SHEET = 0.047  # Ohm per square of met4 in Magic's sky130A extraction rules
CHANNEL = "--channel=-16,-20,-8,20"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def command(case, *args):
    return subprocess.run([sys.executable, "-m", "isoplate.measure.blockwiring", str(case / "block.spice"),
                           "--magic", str(case / "magic"), CHANNEL, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def scaled(case, prefix, factor):
    """Multiply the values of the route's resistors or capacitors whose names start with prefix."""
    path = case / "magic" / "flat.spice"
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix) and words[0][len(prefix):].isdigit():
            unit = "f" if words[3].endswith("f") else ""
            words[3] = f"{float(words[3].rstrip('f')) * factor!r}{unit}"
            line = " ".join(words)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


# HAND CALCULATIONS
def test_case_by_hand(case):
    result = command(case)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # Each route is a met4 strip of 10 x 3.2 um across the channel, so 0.047 x 10 / 3.2 = 0.1469 Ohm.
    strip = SHEET * 10 / 3.2
    assert strip == pytest.approx(0.146875, abs=1e-6)
    assert found["xi_route_ohm"] == pytest.approx(strip, abs=1e-5)
    assert found["xo_route_ohm"] == pytest.approx(strip, abs=1e-5)
    # three nodes of 2 fF in the channel and 0.1 fF to the other route; the lumps on the ends are left out
    assert found["xi_route_ff"] == pytest.approx(6.1, abs=1e-4)
    assert found["xo_route_ff"] == pytest.approx(6.1, abs=1e-4)

    # XI: 0.5 Ohm, then 2 Ohm to each of two equal gates, so 0.5 + 2 x (1/2)^2 x 2 = 1.5 Ohm
    assert found["xi_pierce_ohm"] == pytest.approx(1.5, abs=1e-5)
    assert found["xi_pierce_worst_ohm"] == pytest.approx(2.5, abs=1e-5)
    assert found["xo_pierce_ohm"] == pytest.approx(0.9, abs=1e-5)
    assert found["xi_bank_ohm"] == pytest.approx(1.0, abs=1e-5)
    assert found["xo_bank_ohm"] == pytest.approx(1.2, abs=1e-5)
    # two Pierce sources of 1 Ohm in parallel, then 2 Ohm to the XI switch and 2.5 Ohm to the XO switch
    assert found["return_xi_ohm"] == pytest.approx(2.5, abs=1e-5)
    assert found["return_xo_ohm"] == pytest.approx(3.0, abs=1e-5)
    assert (found["wiring_over_budget"], found["route_mismatch"], found["route_unresolved"]) == (0, 0, 0)


def test_spread_port_by_hand():
    # tee of VSS -1- mid -2- a and -2- b, with the port spread over a and b: 1 + 2 x (1/2)^2 x 2 = 2 Ohm
    tee = [wiring.Resistor("VSS", "mid", 1), wiring.Resistor("mid", "a", 2), wiring.Resistor("mid", "b", 2)]
    assert wiring.between(tee, {"a": 1, "b": 1}, {"VSS": 1}) == pytest.approx((2.0, 2.0))
    assert wiring.between(tee, {"VSS": 1}, {"a": 1, "b": 3}) == pytest.approx(wiring.effective(tee, "VSS", {"a": 1, "b": 3}))


@pytest.mark.parametrize("weights", [(1, 5), (5, 1)])
def test_worst_sink_in_both_orders(weights):
    ladder = [wiring.Resistor("XO", "n1", 1), wiring.Resistor("n1", "n2", 1), wiring.Resistor("n2", "n3", 1)]
    ohm, worst = wiring.between(ladder, {"XO": 1}, dict(zip(("n1", "n3"), weights)))
    assert worst == pytest.approx(3.0)
    # shares f1, f3: 1 + 2 f3^2
    assert ohm == pytest.approx(1 + 2 * (weights[1] / 6) ** 2)


# LIMITS
@pytest.mark.parametrize("budget, status", [(2.999, 1), (3.001, 0)])
def test_budget_just_past_and_just_inside(case, budget, status):
    result = command(case, "--budget", budget)
    assert result.returncode == status, result.stderr
    assert figures(result.stdout)["wiring_over_budget"] == status


@pytest.mark.parametrize("prefix", ["Rxo", "Rxi", "Cxo", "Cxi"])
@pytest.mark.parametrize("factor, status", [(1.0201, 1), (1.0199, 0)])
def test_routes_just_past_and_just_inside_the_match(case, prefix, factor, status):
    # The coupling capacitor between the routes counts in both, so the capacitors scale from 6 fF of 6.1 fF.
    if prefix.startswith("C"):
        factor = 1 + (factor - 1) * 6.1 / 6
    scaled(case, prefix, factor)
    result = command(case)
    assert result.returncode == status, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["route_mismatch"] == status
    key = "route_ohm_difference_pct" if prefix.startswith("R") else "route_ff_difference_pct"
    assert found[key] == pytest.approx((factor - 1) * 100 * (1 if prefix.startswith("R") else 6 / 6.1), abs=2e-3)


# SWAPPED, MISSING AND GARBLED INPUTS
@pytest.mark.parametrize("pattern, message", [
    # the whole nets swapped, so the Pierce nfet has its gate on XO
    (r"\bX([IO])(?=__|\s|$)", "no nfet has its gate on XI"),
    # the port nodes alone swapped, so each port lies off its own net's wiring
    (r"\bX([IO])\b", "is not connected to XI"),
])
def test_swapped_ports_fail(case, pattern, message):
    path = case / "block.spice"
    path.write_text(re.sub(pattern, lambda found: "X" + {"I": "O", "O": "I"}[found.group(1)], path.read_text(),
                           flags=re.M))
    result = command(case)
    assert result.returncode == 1
    assert message in result.stderr


def test_swapped_switch_sides_change_the_returns(case):
    path = case / "block.spice"
    path.write_text(path.read_text().replace("X3 XO__label1xt2 B1", "X3 XO__label1xt2 B0")
                    .replace("X2 XI__label0xt2 B0", "X2 XI__label0xt2 B1"))
    found = figures(command(case, "--budget", 3.001).stdout)
    assert (found["return_xi_ohm"], found["return_xo_ohm"]) == pytest.approx((3.0, 2.5))


def test_route_without_a_node_in_the_channel_fails(case):
    path = case / "magic" / "flat.spice"
    text = path.read_text()
    for line in ("Rxo1", "Rxo2", "Rxo3", "Rxo4", "Cxo1", "Cxo2", "Cxo3", "Cpair"):
        text = re.sub(rf"^{line} .*\n", "", text, flags=re.M)
    path.write_text(text.replace("Rxo0 label1x label1x.n1 0.03671875", "Rxo0 label1x label1x.n4 0.5"))
    result = command(case)
    assert result.returncode == 1
    assert "XO route: no node of Magic's network inside the channel" in result.stdout
    assert figures(result.stdout)["route_unresolved"] == 1
    assert "routes not compared" in result.stdout


@pytest.mark.parametrize("name", ["block.spice", "magic/flat.spice", "magic/flat.res.ext"])
def test_missing_input_fails(case, name):
    (case / name).unlink()
    result = command(case)
    assert result.returncode == 1
    assert result.stderr.startswith("error:") and "not read" in result.stderr


@pytest.mark.parametrize("name, old, new, message", [
    ("magic/flat.res.ext", 'rnode "label0x.n2" 0 0 -2280 370 0', 'rnode "label0x.n2" 0 0 -2280', "is not 'rnode"),
    ("magic/flat.spice", "Cxi2 label0x.n2 label2x 2f", "Cxi2 label0x.n2 label2x 2x", "capacitor Cxi2 has no value"),
    ("magic/flat.spice", "Rxi0 label0x label0x.n1 0.03671875", "Rxi0 label0x label0x.n1", "resistor Rxi0 has no value"),
    ("block.spice", "Rw10 VSS__label2xn0 VSS__label2xt4 2", "Rw10 VSS__label2xn0 VSS__label2xt9 2",
     "VSS__label2xt4 is not connected"),
    ("block.spice", ".ends block", "", "has no .ends"),
])
def test_garbled_input_fails(case, name, old, new, message):
    path = case / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    result = command(case)
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("channel", ["--channel=-8,-20,-16,20", "--channel=-16,-20,-8", "--channel=a,b,c,d"])
def test_garbled_channel_fails(case, channel):
    with pytest.raises(MeasureError, match="is not X0,Y0,X1,Y1"):
        blockwiring.main([str(case / "block.spice"), "--magic", str(case / "magic"), channel])
