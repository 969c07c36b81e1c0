"""Running ngspice in batch from the measurement code."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from golnt.ngdata import DataError, read_table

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


def steady_nodes(tables, spread=0.01):
    """{node: voltage} of the nodes that move by `spread` volts or less across operating-point tables.

    Device-internal nodes and branch currents carry a '#' in their names and are left out.
    The voltage is the first table's.
    """
    if not tables:
        raise DataError("no operating-point table")
    nodes = {}
    for name, value in tables[0].items():
        if "#" in name:
            continue
        values = [table.get(name) for table in tables]
        if any(item is None or item.size != 1 or np.iscomplexobj(item) for item in values):
            raise DataError(f"{name} is not a node voltage at one operating point in every table")
        levels = [float(item[0]) for item in values]
        if max(levels) - min(levels) <= spread:
            nodes[name] = levels[0]
    if not nodes:
        raise DataError("no node holds its voltage across the operating points")
    return nodes


def operating_guess(netlist, folder, states=("",)):
    """.nodeset lines that start every analysis of `netlist` next to its operating point.

    Newton iteration from zero does not converge on the whole circuit, so each .op, .ac
    and .noise otherwise steps gmin, about 400 iterations. From the guess it takes about
    ten. Each state is a few control lines (a trim code, a range) run before an .op; a
    node that moves between states is left out, because a nodeset on the wrong side of a
    switch sent the iteration back to gmin stepping. The nodesets only set where the
    iteration starts, so the operating points and the results stay those of the circuit.
    """
    folder = Path(folder)
    steps = ["set wr_singlescale", "set wr_vecnames"]
    for index, state in enumerate(states):
        steps += [state, "op", f"wrdata operating_guess_{index}.dat all"]
    deck = folder / "operating_guess.sp"
    deck.write_text(netlist + ".control\n" + "\n".join(line for line in steps if line) + "\nquit\n.endc\n.end\n")
    run(deck, folder)
    tables = [read_table(folder / f"operating_guess_{index}.dat") for index in range(len(states))]
    lines = [f".nodeset v({name})={value:.10g}" for name, value in steady_nodes(tables).items()]
    return "\n".join(["* OPERATING POINT GUESS", *lines]) + "\n\n"
