import re
from pathlib import Path

import pytest

from isoplate import models

from benchrun import run_text, typical

ROOT = Path(__file__).resolve().parents[1]
CELLS = [f".include {ROOT / 'cells' / 'bank.spice'}", f".include {ROOT / 'cells' / 'xosc.spice'}"]
COPIES = 22
TOLERANCE = 0.05  # points of ratio error between the port figure and the device currents


def simulated(tmp_path, text, header):
    """The "name = number" lines that a deck echoed, as {name: value}."""
    result = run_text(tmp_path, text, header)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M)}


# START-UP PATH
OPERATING_POINT = """* Oscillator block at its operating point, with the currents of the start-up path
Xdut vdda 0 xi xo iref 0 0 0 0 0 vdd clkout xosc
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}
Iref iref 0 10.5u
.control
op
let switch_na = @m.xdut.xcore.xsw.msky130_fd_pr__nfet_01v8[id]*1e9
let inverter_na = @m.xdut.xcore.xsp.msky130_fd_pr__pfet_01v8[id]*1e9
let core_ua = -i(vdda)*1e6
let pin_v = v(iref)
echo "switch_na = $&switch_na"
echo "inverter_na = $&inverter_na"
echo "core_ua = $&core_ua"
echo "pin_v = $&pin_v"
.endc
.end
"""


@pytest.mark.parametrize("process, vdd", [("ss", 1.62), ("ff", 1.98)])
def test_startup_path_is_off_at_the_operating_point(tmp_path, process, vdd):
    """At 125 C the path takes under 0.1% of IREF, with the block running."""
    found = simulated(tmp_path, OPERATING_POINT, [f".lib {models.library()} {process}", ".option seed=1",
                                                  ".temp 125", f".param vdd={vdd}", *CELLS])
    assert found["core_ua"] > 200 and found["pin_v"] > 0.8, "the block is not running, so the path was not tested"
    assert abs(found["switch_na"]) < 10
    assert abs(found["inverter_na"]) < 10


# MIRROR THROUGH THE PORTS
def with_device_currents(text):
    """The mirror bench with P2 read from its devices as well, which only the schematic allows."""
    p2 = " + ".join(f"@m.xdut.xcore.xp2_{copy}.msky130_fd_pr__pfet_01v8[id]" for copy in range(1, COPIES + 1))
    lines = [f"let p2_ua = ({p2})*1e6", 'echo "p2_ua = $&p2_ua"']
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


def ratio_error(output_ua, iref_ua):
    return (output_ua / (COPIES * iref_ua) - 1) * 100


def agrees(figure, reference):
    return abs(figure - reference) <= TOLERANCE


@pytest.fixture(scope="module")
def mirror_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    text = with_device_currents((ROOT / "benches" / "core_mirror.sp").read_text())
    return simulated(folder, text, [*typical(), ".param vdd=1.8", *CELLS])


def test_port_figure_agrees_with_device_currents(mirror_run):
    found = mirror_run
    assert found["iref_ua"] == pytest.approx(10)
    assert found["ratio_error_pct"] == pytest.approx(ratio_error(found["xi_ua"] + found["xo_ua"], found["iref_ua"]),
                                                     abs=1e-3)
    assert agrees(found["ratio_error_pct"], ratio_error(found["p2_ua"], found["iref_ua"]))


def test_port_figure_tells_a_doubled_or_swapped_source(mirror_run):
    """A deck that doubled the output, took either source with the wrong sign or reversed the figure's sign would
    print a figure outside the tolerance. Each holds only while each port carries enough of P2, and the
    reference lies far enough from zero."""
    found = mirror_run
    reference = ratio_error(found["p2_ua"], found["iref_ua"])
    xi, xo, iref = found["xi_ua"], found["xo_ua"], found["iref_ua"]
    assert not agrees(ratio_error(2 * (xi + xo), iref), reference)
    assert not agrees(ratio_error(-xi + xo, iref), reference)
    assert not agrees(ratio_error(xi - xo, iref), reference)
    assert not agrees(-found["ratio_error_pct"], reference)
