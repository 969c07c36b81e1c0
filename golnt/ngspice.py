"""Running ngspice in batch from the measurement code."""

import os
import shutil
import subprocess
from pathlib import Path

from golnt.ngdata import DataError

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder, project_root=None):
    """One thread a run, the kit's compiled models, and the project on the source path."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines += [f"osdi {osdi / name}" for name in OSDI_MODELS if (osdi / name).is_file()]
    if project_root:
        lines.append(f"setcs sourcepath = ( $sourcepath '{project_root}' )")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, timeout=1800):
    """Run a deck in `folder`; any error or a missing ngspice raises DataError."""
    if shutil.which("ngspice") is None:
        raise DataError("ngspice is not on PATH")
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
            stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise DataError(f"ngspice exited {result.returncode}, see {log}")
    # ngspice reports a singular matrix as a warning and then steps gmin, and a
    # failed gmin stepping hands over to source stepping, so only the failure
    # of the last stepping method or of an analysis counts here.
    for marker in ("Error", "error:", "Timestep too small", "source stepping failed",
                   "spice3 gmin stepping failed", "aborted", "no convergence"):
        if marker in text:
            raise DataError(f"ngspice reported '{marker}', see {log}")
    return text
