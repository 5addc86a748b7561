"""f0 reference of a loop run: the bridge with its drive, by .ac at the run's corner."""

import os
import shutil
import subprocess
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CELLS_LINE = ".include cells.spice"


def reference_deck(run_deck):
    """The reference deck: the run's header and cells, the top level and the .ac body."""
    if not run_deck.is_file():
        raise MeasurementError(f"{run_deck}: no such run deck")
    lines = run_deck.read_text(errors="replace").splitlines()
    if CELLS_LINE not in lines:
        raise MeasurementError(f"{run_deck}: no line '{CELLS_LINE}' that ends its header")
    header = lines[:lines.index(CELLS_LINE) + 1]
    body = (ROOT / "bench" / "loop_reference.sp").read_text().splitlines()
    return "\n".join(header + [f".include {ROOT}/spice/keet.spice"] + body) + "\n"


def run_reference(folder):
    """Simulate the reference in folder/reference and return the path of its phase file."""
    folder = Path(folder)
    work = folder / "reference"
    work.mkdir(exist_ok=True)
    (work / "run.sp").write_text(reference_deck(folder / "run.sp"))
    if not (folder / "cells.spice").is_file():
        raise MeasurementError(f"{folder}: no cells.spice beside the run deck")
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    # find the kit's models as signoff's run did
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise MeasurementError("SPICE_USERINIT_DIR is not set, so the kit's models cannot be loaded")
    phase = work / "bridge_phase.txt"
    phase.unlink(missing_ok=True)
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors or not phase.is_file():
        raise MeasurementError(f"{work}: the reference .ac failed ({errors[0] if errors else 'exit ' + str(result.returncode)})")
    return phase
