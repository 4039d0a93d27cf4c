import pytest

from isoplate import early, gmid
from isoplate.early import EarlyError

CONFIG = gmid.ROOT / "signoff" / "xosc.toml"

CORE = """* core, extracted by Magic
.subckt core VDDA VSS XI XO IREF
X0 XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.25
R0 XI XI__1 1.5
.ends core
"""
BUFFER = """.subckt buffer VDD VSS XI CLKOUT
X0 CLKOUT XI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends buffer
"""
WHERE = {"core": "core.spice", "buffer": "buffer.spice", "xosc": "xosc.spice"}


# CONFIGURATION
@pytest.mark.parametrize("parasitics", ["rc", "c"])
def test_config_sets_the_three_cells(parasitics):
    text = early.config_text(CONFIG.read_text(), parasitics, "build/early/rate.sp")
    for cell in early.CELLS:
        part = text[text.index(f'[[cell]]\nname = "{cell}"'):]
        part = part[:part.index("\n[", 1)]
        assert f'parasitics = "{parasitics}"' in part
    assert text.endswith('[[bench]]\nname = "rate"\ndeck = "build/early/rate.sp"\n')


def test_config_leaves_other_cells():
    text = '[[cell]]\nname = "xosc"\nparasitics = "rc"\n' + "".join(
        f'[[cell]]\nname = "{cell}"\nparasitics = "rc"\n' for cell in early.CELLS)
    changed = early.config_text(text, "c", "rate.sp")
    assert changed.startswith('[[cell]]\nname = "xosc"\nparasitics = "rc"\n')
    assert changed.count('parasitics = "c"') == 3


@pytest.mark.parametrize("text, message", [
    ('[[cell]]\nname = "core"\nparasitics = "rc"\n[[cell]]\nname = "buffer"\nparasitics = "rc"\n', "no \\[\\[cell\\]\\] bank"),
    ('[[cell]]\nname = "core"\n[[cell]]\nname = "buffer"\nparasitics = "rc"\n[[cell]]\nname = "bank"\n'
     'parasitics = "rc"\n', "core has 0 parasitics lines"),
])
def test_config_without_a_cell_fails(text, message):
    with pytest.raises(EarlyError, match=message):
        early.config_text(text, "c", "rate.sp")


def test_rate_deck_keeps_the_duty_circuit():
    duty = early.DUTY.read_text()
    deck = early.rate_deck(duty)
    circuit = duty[:duty.index(".control")]
    assert deck.startswith(circuit)
    assert deck[len(circuit):].splitlines() == [".control", "save xi xo clkout", "tran 0.5n 2u",
                                                "rusage time", ".endc", ".end"]


@pytest.mark.parametrize("text, message", [
    ("title\nR1 a 0 1\n.end\n", "no .control"),
    ("title\nR1 a 0 1\n.control\nop\n.endc\n.end\n", "no transient"),
])
def test_bad_duty_deck_fails(text, message):
    with pytest.raises(EarlyError, match=message):
        early.rate_deck(text)


# NETLISTS
def test_core_side_joins_the_three_subcircuits():
    schematic = gmid.CORE.read_text()
    text = early.core_side(CORE, BUFFER, schematic, WHERE)
    headers = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert headers == ["core", "buffer", "xosc", "xosc_tr"]
    assert "R0 XI XI__1 1.5" in text
    assert "* core, extracted by Magic" not in text


@pytest.mark.parametrize("core, message", [
    (CORE.replace(".ends core\n", ""), "subcircuit core has no .ends"),
    (CORE + CORE, "holds 2 subcircuits core"),
    (BUFFER, "holds 0 subcircuits core"),
    (CORE.replace("R0", ".subckt inner a\nR0"), "not closed before .subckt inner"),
])
def test_bad_extracted_core_fails(core, message):
    with pytest.raises(EarlyError, match=message):
        early.core_side(core, BUFFER, gmid.CORE.read_text(), WHERE)


# FIGURES
def test_rate_from_the_log(tmp_path):
    folder = tmp_path / "spec" / "rate" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("No. of Data Rows : 4045\nTotal analysis time (seconds) = 57.0\n")
    log = early.rate_log(tmp_path)
    # 57 s of CPU time for the 2 us record
    assert early.analysis_time(log.read_text(), log) / early.RECORD_US == pytest.approx(28.5)


@pytest.mark.parametrize("log, message", [
    ("", "0 lines of total analysis time"),
    ("Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2.5\n", "2 lines"),
    ("Total analysis time (seconds) = 1.5s\n", "is not a time"),
    ("Total analysis time (seconds) = nan\n", "is not a time"),
    ("Total analysis time (seconds) = 0\n", "is not a time"),
    ("Total analysis time = 1.5\n", "is not a time"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(EarlyError, match=message):
        early.analysis_time(log, "run.log")


def test_missing_or_second_rate_run_fails(tmp_path):
    with pytest.raises(EarlyError, match="0 rate runs"):
        early.rate_log(tmp_path)
    for corner in ("tt", "ss"):
        (tmp_path / "spec" / "rate" / corner).mkdir(parents=True)
        (tmp_path / "spec" / "rate" / corner / "run.log").write_text("")
    with pytest.raises(EarlyError, match="2 rate runs"):
        early.rate_log(tmp_path)


def test_netlists_of_each_mix(tmp_path):
    assert early.netlists(tmp_path, early.MIXES["schematic"]) == (gmid.CORE, early.BANK)
    assert early.netlists(tmp_path, early.MIXES["core"]) == (tmp_path / "core_side.spice", early.BANK)
    assert early.netlists(tmp_path, early.MIXES["bank"]) == (gmid.CORE, tmp_path / "bank.spice")
    assert early.netlists(tmp_path, early.MIXES["all"]) == (tmp_path / "core_side.spice", tmp_path / "bank.spice")
