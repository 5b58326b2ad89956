"""ngspice runs of the command benches, inside the folder that signoff gives them."""

import os
import subprocess
from pathlib import Path

from .stages import FigureError, read_figures

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MARK = "figure "
TROUBLE = ("Error", "ERROR", "aborted", "Timestep too small", "timestep too small", "failed!")


class SimulationError(RuntimeError):
    """ngspice failed, or printed an error or a failed measure."""


def prepare(folder):
    """A .spiceinit that loads the kit's compiled models, as signoff's own runs do."""
    models = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise SimulationError(f"no compiled models in {KIT / 'libs.tech/ngspice/osdi'}")
    Path(folder, ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in models))


def preamble(root, includes):
    """Header and netlist from signoff, the kit's standard cells, then the project's levels."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {STDCELLS}"]
    return lines + [f".include {Path(root) / name}" for name in includes]


def run(folder, name, text):
    """Run one deck and return the figures that it echoes as `figure name = number`; any error fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = log_path.read_text(errors="replace")
    trouble = [line.strip() for line in log_text.splitlines() if any(word in line for word in TROUBLE)]
    if result.returncode != 0 or trouble:
        raise SimulationError(f"{name}: ngspice exit code {result.returncode}, {trouble[:3]}, see {log_path}")
    try:
        return read_figures(log_text, MARK)
    except FigureError as error:
        raise SimulationError(f"{name}: {error}, see {log_path}") from error
