"""Production trim of the cancellation code from the NF estimate, one ngspice run a sample.

Every analysis of a sample, the RF harness and the baseband harness with all
eight codes, shares one deck, because separate ngspice runs need not draw the
same mismatch sample. The code loop only alters sources and resistors for the
same reason.
"""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from golnt import noise
from golnt.ngdata import DataError, print_figure, read_table
from golnt.ngspice import operating_guess, run, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
LO_HZ = (0.5e9, 1.0e9, 1.5e9, 2.0e9)
IF_HZ = 10e6
CODES = range(8)
NOMINAL_CODE = 3
REFERENCE_LO_HZ = 1.0e9
PATHS = ("cg", "cs")
HARNESS = ROOT / "benches" / "trim_harness.sp"
TOP_LEVEL = ROOT / "spice" / "golnt.spice"
CORE_BLOCKS = ("lnta_cg", "lnta_cs", "coupling_bank")
OPERATING_VECTORS = ("v(bcg_op)", "v(bcg_on)", "v(bcs_op)", "v(bcs_on)", "v(vcm_bb)")

# Each baseband node sees the LNTA output half of each LO period, and the mixer
# input capacitance moves C (v_p - v_n) between the two TIA inputs once a period.
OUTPUT_SHARE = 0.5
TRANSFERS_PER_PERIOD = 1.0


def mixer_cells(text, where):
    """{path: cell} of the Xmix lines in a netlist, which must set no parameters."""
    cells = {}
    for path in PATHS:
        match = re.search(rf"^Xmix_{path}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise DataError(f"{where} has no Xmix_{path} line")
        words = match.group(1).split(";")[0].split()
        if any("=" in word for word in words):
            raise DataError(f"Xmix_{path} of {where} sets parameters; the mixer cells hold their own sizes")
        cells[path] = words[-1].lower()
    return cells


def check_mixer_cells(text, where):
    """Every mixer instance of a bench is the fixed cell that the top level uses for its path.

    A size on the line, a cell of the wrong path or a mixer defined in the
    bench itself fails, so that no bench judges a copy of the mixers.
    """
    expected = mixer_cells(TOP_LEVEL.read_text(), TOP_LEVEL.name)
    used = mixer_cells(text, where)
    if used != expected:
        raise DataError(f"{where} uses mixers {used}, the top level {expected}")
    if re.search(r"^\s*\.subckt\s+mixer", text, re.MULTILINE | re.IGNORECASE):
        raise DataError(f"{where} defines a mixer of its own")
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0][0] not in "xX" or not words[-1].lower().startswith("mixer"):
            continue
        path = next((name for name in PATHS if f"_{name}" in words[0].lower()), None)
        if any("=" in word for word in words) or words[-1].lower() != expected.get(path):
            raise DataError(f"{where}: {words[0]} is not the top level's {path} mixer ({line.strip()})")


def core_source(cells_text):
    """How lnta_core is defined in the cell netlist: 'schematic' or 'extracted'.

    The schematic core instantiates its blocks, while an extracted one is flat.
    A second definition, or none, fails, because ngspice would quietly keep the first.
    """
    bodies = re.findall(r"^\s*\.subckt\s+lnta_core\s.*?^\s*\.ends", cells_text,
                        re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if len(bodies) != 1:
        raise DataError(f"the cell netlist defines lnta_core {len(bodies)} times; "
                        "the trim bench must list lnta_core in its cells")
    models = set()
    for line in bodies[0].splitlines()[1:]:
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            models.add(words[-1].lower())
    return "schematic" if models & set(CORE_BLOCKS) else "extracted"


def netlist(header, cells):
    """Includes and parameters ahead of the harness netlist."""
    lines = ["* golnt noise estimate and trim", f".include {header}", f".include {cells}",
             f".include {HARNESS}"]
    return "\n".join(lines) + "\n\n"


class Control:
    """Builds the control block of the deck."""

    def __init__(self, source):
        self.lines = ["set wr_singlescale", "set wr_vecnames", f'echo "lnta_core: {source}"', "op",
                      f"wrdata operating.dat {' '.join(OPERATING_VECTORS)}"]

    def add(self, *lines):
        self.lines.extend(lines)

    def noise(self, output, source, points, start, stop, table, vectors=()):
        detail = " 1" if vectors else ""
        self.add(f"noise {output} {source} lin {points} {start:.6g} {stop:.6g}{detail}")
        # ngspice makes the integrated-noise plot current, and makes none for a single point
        if points > 1:
            self.add("setplot previous")
        self.add(f"wrdata {table} onoise_spectrum inoise_spectrum {' '.join(vectors)}".rstrip())

    def ac(self, points, start, stop, table, vectors):
        self.add(f"ac lin {points} {start:.6g} {stop:.6g}",
                 f"wrdata {table} {' '.join(vectors)}")

    def text(self):
        return ".control\n" + "\n".join(self.lines) + "\nquit\n.endc\n.end\n"


def control(source, vdd):
    """Every analysis of one sample, in order."""
    points = len(noise.HARMONICS)
    steps = Control(source)

    # RF part at the odd harmonics of each LO
    for index, lo in enumerate(LO_HZ):
        stop = noise.LAST_HARMONIC * lo
        for output in ("cg", "cs", "sum"):
            steps.noise(f"v(out_{output})", "vs", points, lo, stop, f"rf_{output}_{index}.dat")
        steps.ac(points, lo, stop, f"transfer_{index}.dat", ("i(vsense_cg)", "i(vsense_cs)"))

    # CG channel-noise position, at the fundamental of the reference LO
    steps.add("alter @vs[acmag] = 0", "alter @icancel[acmag] = 1")
    steps.ac(1, REFERENCE_LO_HZ, REFERENCE_LO_HZ, "cancel.dat", ("i(vsense_cg)", "i(vsense_cs)"))
    steps.add("alter @icancel[acmag] = 0")

    # Mixer input node with both switches off, seen from the test sources. Its
    # conductance and capacitance at each LO become the baseband shunts, kept
    # in variables because vectors do not outlive their plot.
    steps.add("alter vlo_p dc = 0")
    for path in PATHS:
        steps.add(f"alter @itest_{path}[acmag] = 1")
        steps.ac(len(LO_HZ), LO_HZ[0], LO_HZ[-1], f"node_{path}.dat", (f"v({path}_sw)",))
        steps.add(f"let admittance = 1/v({path}_sw)")
        for index, lo in enumerate(LO_HZ):
            steps.add(f"let shunt = 1/({OUTPUT_SHARE}*real(admittance[{index}]))",
                      f'set rout_{path}_{index} = "$&shunt"',
                      f"let shunt = pi/({TRANSFERS_PER_PERIOD}*imag(admittance[{index}]))",
                      f'set rsc_{path}_{index} = "$&shunt"',
                      f'echo "shunt {path} {index} $rout_{path}_{index} $rsc_{path}_{index}"')
        steps.add(f"alter @itest_{path}[acmag] = 0")
    steps.add(f"alter vlo_p dc = {vdd}", "alter @vs[acmag] = 1")
    return steps


def trim_lines(code, vdd):
    """Control lines that set the trim pins to a code."""
    return "\n".join(f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(3))


def baseband_control(steps, code, vdd):
    """Weights and baseband noise of one trim code at every LO."""
    steps.add(trim_lines(code, vdd))
    for index, lo in enumerate(LO_HZ):
        for path in PATHS:
            for side in ("p", "n"):
                steps.add(f"alter rout_{path}_{side} = $rout_{path}_{index}",
                          f"alter rsc_{path}_{side} = $rsc_{path}_{index}")
        steps.add("op", f"wrdata operating_{code}_{index}.dat {' '.join(OPERATING_VECTORS)}")
        for path in PATHS:
            for side in ("p", "n"):
                steps.add(f"alter @iinj_{path}_{side}[acmag] = 0.5")
            steps.ac(1, IF_HZ, IF_HZ, f"weight_{path}_{code}_{index}.dat", ("v(bb_p,bb_n)",))
            for side in ("p", "n"):
                steps.add(f"alter @iinj_{path}_{side}[acmag] = 0")
        steps.noise("v(bb_p,bb_n)", "vdummy", 1, IF_HZ, IF_HZ, f"baseband_{code}_{index}.dat")


def node_shunts(folder):
    """Per path and LO: (LNTA output resistance, switched-capacitor resistance) at the mixer input."""
    shunts = {}
    for path in PATHS:
        table = read_table(folder / f"node_{path}.dat", required=("frequency", f"v({path}_sw)"))
        frequency = table["frequency"].real
        admittance = 1.0 / table[f"v({path}_sw)"]
        rows = []
        for lo in LO_HZ:
            index = int(np.argmin(np.abs(frequency - lo)))
            if abs(frequency[index] - lo) > 1e-6 * lo:
                raise DataError(f"node_{path}.dat has no point at {lo:.3g} Hz")
            conductance = admittance[index].real
            capacitance = admittance[index].imag / (2 * np.pi * lo)
            if conductance <= 0 or capacitance <= 0:
                raise DataError(f"{path} mixer input at {lo:.3g} Hz is not an RC shunt ({admittance[index]})")
            rows.append(mixer_shunts(conductance, capacitance, lo))
        shunts[path] = rows
    return shunts


def mixer_shunts(conductance, capacitance, lo):
    """Resistances that each TIA input sees through its on switch from the mixer input node.

    conductance and capacitance are those of the node with both switches off.
    """
    return 1.0 / (OUTPUT_SHARE * conductance), 1.0 / (2.0 * TRANSFERS_PER_PERIOD * lo * capacitance)


def check_shunts_used(log, shunts, tolerance=1e-4):
    """The shunts that the deck set in ngspice equal the ones computed here from its node tables."""
    used = {}
    for words in (line.split() for line in log.splitlines()):
        if len(words) == 5 and words[0] == "shunt" and words[1] in PATHS:
            used[(words[1], int(words[2]))] = (float(words[3]), float(words[4]))
    for path in PATHS:
        for index, expected in enumerate(shunts[path]):
            if (path, index) not in used:
                raise DataError(f"the run log does not say which shunts it used for {path} at LO {index}")
            for value, reference in zip(used[(path, index)], expected):
                if abs(value - reference) > tolerance * reference:
                    raise DataError(f"{path} shunt {value:.6g} ohm in the deck against {reference:.6g} ohm here")


def rf_results(folder):
    """Per LO: ({n: densities}, {n: transfers})."""
    results = []
    for index, lo in enumerate(LO_HZ):
        density = {}
        for output in ("cg", "cs", "sum"):
            table = read_table(folder / f"rf_{output}_{index}.dat", required=("frequency", "onoise_spectrum"))
            check_harmonics(table["frequency"], lo, f"rf_{output}_{index}.dat")
            density[output] = table["onoise_spectrum"] ** 2
        table = read_table(folder / f"transfer_{index}.dat",
                           required=("frequency", "i(vsense_cg)", "i(vsense_cs)"))
        check_harmonics(table["frequency"].real, lo, f"transfer_{index}.dat")
        lnta, transfer = {}, {}
        for row, n in enumerate(noise.HARMONICS):
            s_cg, s_cs, s_sum = density["cg"][row], density["cs"][row], density["sum"][row]
            lnta[n] = (s_cg, s_cs, 0.5 * (s_sum - s_cg - s_cs))
            transfer[n] = (table["i(vsense_cg)"][row], table["i(vsense_cs)"][row])
        results.append((lnta, transfer))
    return results


def cancel_transfers(folder):
    """Path currents per amp of the CG channel-noise test current, at the reference LO."""
    table = read_table(folder / "cancel.dat", required=("frequency", "i(vsense_cg)", "i(vsense_cs)"))
    check_harmonics(table["frequency"].real[:1], REFERENCE_LO_HZ, "cancel.dat", harmonics=(1,))
    return complex(table["i(vsense_cg)"][0]), complex(table["i(vsense_cs)"][0])


def check_operating_point(folder, name="operating.dat", tolerance=0.1):
    """Both TIA outputs within 100 mV of vcm, so the harness is not in a stuck state."""
    table = read_table(folder / name, required=OPERATING_VECTORS)
    reference = float(table["v(vcm_bb)"][0])
    for vector in OPERATING_VECTORS[:-1]:
        level = float(table[vector][0])
        if abs(level - reference) > tolerance:
            raise DataError(f"{name}: baseband harness {vector} at {level:.3f} V against vcm {reference:.3f} V")


def check_harmonics(frequency, lo, name, harmonics=noise.HARMONICS):
    expected = np.array([n * lo for n in harmonics])
    if len(frequency) != len(expected) or np.max(np.abs(np.asarray(frequency) - expected)) > 1e-6 * lo:
        raise DataError(f"{name}: frequencies are not the odd harmonics of {lo:.3g} Hz")


def code_results(folder, code, rf, cancel):
    """NF estimate at each LO and the cancellation offset of one code."""
    figures = []
    weights_at_reference = None
    for index, lo in enumerate(LO_HZ):
        w = {}
        for path in PATHS:
            table = read_table(folder / f"weight_{path}_{code}_{index}.dat", required=("v(bb_p,bb_n)",))
            w[path] = complex(table["v(bb_p,bb_n)"][0])
        table = read_table(folder / f"baseband_{code}_{index}.dat", required=("onoise_spectrum",))
        baseband = float(table["onoise_spectrum"][0] ** 2)
        lnta, transfer = rf[index]
        factor = noise.noise_factor(lnta, transfer, w["cg"], w["cs"], baseband)
        figures.append(noise.noise_figure_db(factor))
        if lo == REFERENCE_LO_HZ:
            weights_at_reference = w
    offset = noise.cancellation_offset_pct(cancel[0], cancel[1], weights_at_reference["cg"], weights_at_reference["cs"])
    return figures, offset


def choose(worst_by_code):
    """Code with the lowest worst-case NF; the lower code wins a tie."""
    return min(worst_by_code, key=lambda code: (worst_by_code[code], code))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = os.environ["SIGNOFF_NETLIST"]
    source = core_source(Path(cells).read_text())
    print(f"# lnta_core from the {source} netlist in {cells}")

    steps = control(source, vdd)
    for code in CODES:
        baseband_control(steps, code, vdd)
    write_spiceinit(folder, ROOT)
    circuit = netlist(os.environ["SIGNOFF_HEADER"], cells)
    codes = [trim_lines(code, vdd) for code in (CODES[0], CODES[-1])]
    deck = folder / "trim.sp"
    deck.write_text(circuit + operating_guess(circuit, folder, codes) + steps.text())
    log = run(deck, folder)
    if f"lnta_core: {source}" not in log:
        raise DataError("the run log does not say which lnta_core was simulated")
    check_operating_point(folder)
    for code in CODES:
        for index in range(len(LO_HZ)):
            check_operating_point(folder, f"operating_{code}_{index}.dat")
    shunts = node_shunts(folder)
    check_shunts_used(log, shunts)
    rf = rf_results(folder)
    cancel = cancel_transfers(folder)

    worst, offsets, rows = {}, {}, []
    for code in CODES:
        figures, offsets[code] = code_results(folder, code, rf, cancel)
        worst[code] = max(figures)
        rows.append([code] + [f"{value:.4f}" for value in figures] + [f"{offsets[code]:.3f}"])
    chosen = choose(worst)

    with open(folder / "trim.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code"] + [f"nf_{lo / 1e9:g}ghz_db" for lo in LO_HZ] + ["cancel_offset_pct"])
        writer.writerows(rows)
    for index, lo in enumerate(LO_HZ):
        out, sc = shunts["cg"][index]
        print(f"# mixer node at {lo / 1e9:g} GHz: cg {out:.0f} ohm, {sc:.0f} ohm switched; "
              f"cs {shunts['cs'][index][0]:.0f} ohm, {shunts['cs'][index][1]:.0f} ohm switched")
    print_figure("nf_db", worst[chosen])
    print_figure("nf_untrimmed_db", worst[NOMINAL_CODE])
    print_figure("trim_code", chosen)
    print_figure("cancel_offset_untrimmed_pct", offsets[NOMINAL_CODE])
    print_figure("cancel_offset_pct", offsets[chosen])


if __name__ == "__main__":
    try:
        main()
    except (DataError, ValueError, KeyError) as error:
        sys.exit(f"trim: {error}")
