"""Share of the noise factor taken by each device and by each block, from the trim deck.

One LO and one trim code at a time: the RF harness gives each device's density
at the odd harmonics of the LO, the baseband harness each device's density at
the IF, and the shares are weighted and folded exactly as the estimate does,
so that they add up to its F.
"""

import csv
import os
import re
import sys
from pathlib import Path

from golnt import noise, trim
from golnt.ngdata import DataError, print_figure, read_table
from golnt.ngspice import run, write_spiceinit

# BLOCKS
# The first pattern that matches a device name wins. Extracted core devices
# carry no block names and fall into the core's own group.
GROUPS = (
    ("CS unit PMOS", r"^onoise_\w+\.xcore\.xcs\.xunit\d+\.xmp\."),
    ("CS unit NMOS", r"^onoise_\w+\.xcore\.xcs\.xunit\d+\.xmn\."),
    ("CG devices", r"^onoise_\w+\.xcore\.xcg\.xm[np]\."),
    ("Rbn and Rbp", r"^onoise_\w+\.xcore\.xcg\.xrb[np]\."),
    ("range switch", r"^onoise_\w+\.xcore\.xbank\.xmsw\."),
    ("LNTA core, other", r"^onoise_\w+\.xcore\."),
    ("CG mixer switch, RF side", r"^onoise_\w+\.xmix_cg\."),
    ("CS mixer switch, RF side", r"^onoise_\w+\.xmix_cs\."),
    ("bias", r"^onoise_\w+\.xbias_|^onoise_rt|^onoise_rl"),
    ("tia_cg OTA", r"^onoise_\w+\.xtia_cg\.xota\."),
    ("tia_cs OTA", r"^onoise_\w+\.xtia_cs\.xota\."),
    ("tia_cg feedback network", r"^onoise_\w+\.xtia_cg\.xnet\."),
    ("tia_cs feedback network", r"^onoise_\w+\.xtia_cs\.xnet\."),
    ("summing network", r"^onoise_\w+\.xsum\."),
    ("mixer switches, baseband side", r"^onoise_\w+\.xbmix_"),
)
OTHER = "other"
SOURCE = "source"


def device_totals(names, values):
    """{device: density} from a detailed noise plot, in V^2/Hz.

    ngspice writes one vector a device and one a noise mechanism of it, named
    device_mechanism, so the totals are the names that other names extend.
    Mechanism names repeat, and the totals must not.
    """
    if len(names) != len(values):
        raise DataError(f"{len(names)} vector names against {len(values)} values")
    present = set(names)
    totals = {}
    for name, value in zip(names, values):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if not any(other.startswith(name + "_") for other in present):
            continue
        if name in totals:
            raise DataError(f"device {name} appears twice in the noise plot")
        totals[name] = value ** 2
    if not totals:
        raise DataError("the noise plot holds no device vectors (was it run with detail?)")
    if "onoise_spectrum" not in present:
        raise DataError("the noise plot has no onoise_spectrum")
    whole = values[names.index("onoise_spectrum")] ** 2
    if abs(sum(totals.values()) - whole) > 1e-6 * whole:
        raise DataError(f"device densities add up to {sum(totals.values()):.6g} V^2/Hz, "
                        f"not the output's {whole:.6g}")
    return totals


def read_raw(path):
    """Vector names and points of an ASCII raw file of real vectors: (names, [[values] a point])."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise DataError(f"{path}: not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start + 1:start + 1 + count]]
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise DataError(f"{path}: {len(words)} numbers for {points} points of {count} vectors")
    try:
        numbers = [float(word) for word in words]
    except ValueError as error:
        raise DataError(f"{path}: unparsed number ({error})") from None
    rows = [numbers[index * (count + 1) + 1:(index + 1) * (count + 1)] for index in range(points)]
    return names, rows


def group_of(device):
    for label, pattern in GROUPS:
        if re.search(pattern, device, re.IGNORECASE):
            return label
    return OTHER


def shares(rf, transfer, w_cg, w_cs, baseband):
    """{device: share of F} and F, with the source under SOURCE.

    rf:       {n: (totals at out_cg, totals at out_cs, totals at out_sum)}
    transfer: {n: (h_cg, h_cs)}
    baseband: totals at the output at the IF
    """
    h_cg, h_cs = transfer[1]
    reference = noise.harmonic_weight(1) * noise.source_density(h_cg, h_cs, w_cg, w_cs)
    if reference <= 0.0:
        raise DataError("no signal reaches the output at the fundamental")

    result = {SOURCE: noise.fold({n: noise.source_density(*transfer[n], w_cg, w_cs)
                                  for n in noise.HARMONICS}) / reference}
    devices = set()
    for n in noise.HARMONICS:
        devices.update(*(set(part) for part in rf[n]))
    for device in devices:
        density = {}
        for n in noise.HARMONICS:
            at_cg, at_cs, at_sum = (part.get(device, 0.0) for part in rf[n])
            cross = 0.5 * (at_sum - at_cg - at_cs)
            density[n] = noise.weighted_density(at_cg, at_cs, cross, w_cg, w_cs)
        result[device] = noise.fold(density) / reference
    # Every device is listed by both analyses, at zero where its harness is not connected.
    for device, density in baseband.items():
        share = density / reference
        if share > 0.0 and result.get(device, 0.0) > 0.0:
            raise DataError(f"device {device} makes noise in both harnesses")
        result[device] = result.get(device, 0.0) + share
    return result, sum(result.values())


def by_group(device_shares):
    groups = {}
    for device, share in device_shares.items():
        label = SOURCE if device == SOURCE else group_of(device)
        groups[label] = groups.get(label, 0.0) + share
    return groups


def control(source, vdd, lo_index, code):
    """The trim deck for one code, then detailed noise at one LO."""
    lo = trim.LO_HZ[lo_index]
    steps = trim.control(source, vdd)
    steps.add("set filetype=ascii")
    for output in ("cg", "cs", "sum"):
        steps.add(f"noise v(out_{output}) vs lin {len(noise.HARMONICS)} {lo:.6g} "
                  f"{noise.LAST_HARMONIC * lo:.6g} 1", "setplot previous", f"write detail_{output}.raw")

    # the code's weights and operating points come from the trim steps, and the shunts then go back to this LO
    trim.baseband_control(steps, code, vdd)
    for path in trim.PATHS:
        for side in ("p", "n"):
            steps.add(f"alter rout_{path}_{side} = $rout_{path}_{lo_index}",
                      f"alter rsc_{path}_{side} = $rsc_{path}_{lo_index}")
    steps.add("op", f"noise v(bb_p,bb_n) vdummy lin 1 {trim.IF_HZ:.6g} {trim.IF_HZ:.6g} 1",
              "write detail_baseband.raw")
    return steps


def results(folder, lo_index, code):
    folder = Path(folder)
    trim.check_operating_point(folder, f"operating_{code}_{lo_index}.dat")
    rf_points = {}
    for output in ("cg", "cs", "sum"):
        names, rows = read_raw(folder / f"detail_{output}.raw")
        if len(rows) != len(noise.HARMONICS):
            raise DataError(f"detail_{output}.raw has {len(rows)} points, not {len(noise.HARMONICS)}")
        lo = trim.LO_HZ[lo_index]
        trim.check_harmonics([row[names.index("frequency")] for row in rows], lo, f"detail_{output}.raw")
        rf_points[output] = [device_totals(names, row) for row in rows]
    rf = {n: (rf_points["cg"][row], rf_points["cs"][row], rf_points["sum"][row])
          for row, n in enumerate(noise.HARMONICS)}

    _, transfer = trim.rf_results(folder)[lo_index]
    w = {}
    for path in trim.PATHS:
        table = read_table(folder / f"weight_{path}_{code}_{lo_index}.dat", required=("v(bb_p,bb_n)",))
        w[path] = complex(table["v(bb_p,bb_n)"][0])
    names, rows = read_raw(folder / "detail_baseband.raw")
    if len(rows) != 1:
        raise DataError(f"detail_baseband.raw has {len(rows)} points, not 1")
    return shares(rf, transfer, w["cg"], w["cs"], device_totals(names, rows[0]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = os.environ["SIGNOFF_NETLIST"]
    lo_ghz = float(os.environ.get("BREAKDOWN_LO_GHZ", "2"))
    code = int(os.environ.get("BREAKDOWN_CODE", str(trim.NOMINAL_CODE)))
    matches = [index for index, lo in enumerate(trim.LO_HZ) if abs(lo - lo_ghz * 1e9) < 1.0]
    if len(matches) != 1 or code not in trim.CODES:
        raise DataError(f"LO {lo_ghz} GHz or code {code} is not one of the trim bench's")
    source = trim.core_source(Path(cells).read_text())

    steps = control(source, vdd, matches[0], code)
    write_spiceinit(folder, trim.ROOT)
    deck = folder / "breakdown.sp"
    deck.write_text(trim.netlist(os.environ["SIGNOFF_HEADER"], cells) + steps.text())
    log = run(deck, folder)
    if f"lnta_core: {source}" not in log:
        raise DataError("the run log does not say which lnta_core was simulated")
    device_shares, factor = results(folder, matches[0], code)

    groups = by_group(device_shares)
    with open(folder / "breakdown.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "group", "share_of_f"])
        for device, share in sorted(device_shares.items(), key=lambda item: -item[1]):
            writer.writerow([device, SOURCE if device == SOURCE else group_of(device), f"{share:.5f}"])
    print(f"# lnta_core {source}, LO {lo_ghz:g} GHz, code {code}, F = {factor:.4f}")
    for label, share in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"# {share:7.3f}  {label}")
    print_figure("breakdown_nf_db", noise.noise_figure_db(factor))


if __name__ == "__main__":
    try:
        main()
    except (DataError, ValueError, KeyError) as error:
        sys.exit(f"breakdown: {error}")
