import os
import subprocess
from pathlib import Path

from isoplate import models

ROOT = Path(__file__).resolve().parents[1]


def typical():
    """Header lines of a run at tt and 27 C, as signoff starts its decks."""
    return [f".lib {models.library()} tt", ".option seed=1", ".temp 27"]


def run_text(folder, text, header, name="deck"):
    """Run a deck's text in folder under signoff's .spiceinit, with the header lines after its title."""
    (folder / ".spiceinit").write_text(models.spiceinit())
    title, *body = text.splitlines()
    (folder / f"{name}.sp").write_text("\n".join([title, *header, *body]) + "\n")
    return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))


def run_deck(folder, bench, header):
    """Run benches/<bench>.sp in folder under signoff's .spiceinit, with the header lines after its title."""
    return run_text(folder, (ROOT / "benches" / f"{bench}.sp").read_text(), header, bench)
