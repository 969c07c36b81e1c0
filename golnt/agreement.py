"""Conversion gain and TIA products of the fitted model against transistors at the same corner."""

import math
import os
import re
import sys
from pathlib import Path

from golnt import conv, model
from golnt.ngdata import DataError, print_figure, read_table
from golnt.ngspice import run, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
CONV_DECK = ROOT / "benches" / "conv.sp"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
CODE = re.compile(r"^\s*\.param\s+code\s*=", re.IGNORECASE)


def inline(path, listed, seen=None):
    """Text of a deck with its includes written in, leaving out the files of listed cells.

    A listed cell must come from the cell netlist alone, because ngspice keeps
    the first of two definitions with only a warning.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise DataError(f"{path} includes itself")
    if not path.is_file():
        raise DataError(f"{path}: no such file to include")
    seen = seen | {path}
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        # ngspice looks beside the including file first, then in the project root
        name = match.group(1).strip("'\"")
        target = (path.parent / name).resolve()
        if not target.is_file():
            target = (ROOT / name).resolve()
        if target.stem in listed:
            lines.append(f"* {target.name} comes from the cell netlist")
        else:
            lines.append(inline(target, listed, seen))
    return "\n".join(lines)


def conv_deck(header, cells, listed):
    """The conv deck after the kit header and the cell netlist, title line first, at the model's trim code.

    ngspice keeps the last of two .param lines, so the code follows the deck's own.
    """
    body = inline(CONV_DECK, listed).splitlines()
    codes = [index for index, line in enumerate(body) if CODE.match(line)]
    if len(codes) != 1:
        raise DataError(f"{CONV_DECK.name} sets the trim code on {len(codes)} lines, one expected")
    body.insert(codes[0] + 1, f".param code={model.FIT_CODE}")
    return "\n".join([body[0], f".include {header}", f".include {cells}", *body[1:]]) + "\n"


def gain_errors_db(model_db, transistor_db):
    """Return {range: |model - transistor|} in dB from two {range: gain in dB} maps.

    Range H must show more gain than range L on each side, which catches a swapped range.
    """
    for name, gains in (("model", model_db), ("transistor", transistor_db)):
        missing = [key for key in model.RANGES if key not in gains]
        if missing or set(gains) != set(model.RANGES):
            raise DataError(f"{name} gains for ranges {sorted(gains)}")
        if not all(isinstance(gains[key], (int, float)) and math.isfinite(gains[key]) for key in model.RANGES):
            raise DataError(f"{name} gains not finite numbers: {gains}")
        if gains["h"] <= gains["l"]:
            raise DataError(f"{name} gain of range H ({gains['h']:.2f} dB) not above range L ({gains['l']:.2f} dB)")
    return {key: abs(model_db[key] - transistor_db[key]) for key in model.RANGES}


def im3_errors_db(model_dbc, transistor_dbc):
    """Return {path: |model - transistor|} in dB from two {path: IM3 in dBc} maps, one entry a TIA."""
    for name, products in (("model", model_dbc), ("transistor", transistor_dbc)):
        if set(products) != set(model.PATHS):
            raise DataError(f"{name} products for TIAs {sorted(products)}")
        for path in model.PATHS:
            value = products[path]
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value >= 0:
                raise DataError(f"{name} product of TIA {path} is {value!r}, a finite number of dBc below 0 expected")
    return {path: abs(model_dbc[path] - transistor_dbc[path]) for path in model.PATHS}


def transistor_gains(folder, header, cells, listed):
    folder = Path(folder)
    deck = folder / "conv.sp"
    deck.write_text(conv_deck(header, cells, listed))
    write_spiceinit(folder, ROOT)
    log = run(deck, folder)
    if re.search(r"redefin|duplicate", log, re.IGNORECASE):
        raise DataError("the conv run defines a subcircuit twice, see conv.log")
    gains = {}
    for name in model.RANGES:
        table = read_table(folder / f"conv_{name}.dat", required=conv.TRANSIENT_VECTORS)
        gains[name] = conv.conversion_gain_db(table)
    return gains


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    parameters, notes = model.fit(folder, header, cells, float(os.environ["SIGNOFF_VDD"]), check=True)
    model.print_parameters(parameters, notes)
    model_gains = {name: model.conversion_gain_db(folder, parameters[name], name) for name in model.RANGES}

    # TIA PRODUCTS AT THE IF, RANGE L
    # The same stages with the terms of their DC sweeps are printed as notes, which
    # shows what the row would make of a fit that misses the loop gain at the IF.
    check = len(model.TONE_PEAKS)
    dc_fit = dict(parameters["l"])
    for path in model.PATHS:
        dc_fit.update({f"k2_{path}": notes[f"k2_dc_{path}"], f"k3_{path}": notes[f"k3_dc_{path}"]})
    transistor_im3, model_im3, dc_fit_im3 = {}, {}, {}
    for path in model.PATHS:
        transistor_im3[path], amplitude = model.stage_im3_dbc(folder, path, check)
        model_im3[path] = model.stage_model_im3_dbc(folder, parameters["l"], path, amplitude)
        dc_fit_im3[path] = model.stage_model_im3_dbc(folder, dc_fit, path, amplitude, "dc_fit")
        print(f"# TIA {path}: {transistor_im3[path]:.2f} dBc on transistors at {1e3 * amplitude:.1f} mV a side, "
              f"{model_im3[path]:.2f} dBc from the model, {dc_fit_im3[path]:.2f} dBc with the DC-fit terms")
    im3_errors = im3_errors_db(model_im3, transistor_im3)
    dc_fit_errors = im3_errors_db(dc_fit_im3, transistor_im3)
    print("# tia_im3_error_db with the DC-fit terms: " + ", ".join(f"{path} {dc_fit_errors[path]:.2f}" for path in model.PATHS))

    listed = {line.split()[1].lower() for line in Path(cells).read_text().splitlines()
              if line.lower().startswith(".subckt")}
    gains = transistor_gains(folder, header, cells, listed)
    errors = gain_errors_db(model_gains, gains)
    for name in model.RANGES:
        print_figure("gain_error_db", errors[name])
    for name in model.RANGES:
        print_figure(f"model_gain_{name}_db", model_gains[name])
        print_figure(f"transistor_gain_{name}_db", gains[name])
    for path in model.PATHS:
        print_figure("tia_im3_error_db", im3_errors[path])
    for path in model.PATHS:
        print_figure(f"model_im3_{path}_dbc", model_im3[path])
        print_figure(f"transistor_im3_{path}_dbc", transistor_im3[path])


if __name__ == "__main__":
    try:
        main()
    except (DataError, ValueError, KeyError) as error:
        sys.exit(f"agreement: {error}")
