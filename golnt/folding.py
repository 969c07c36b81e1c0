"""Shunts and noise folding of the running mixers against the noise estimate.

`python3 -m golnt.folding sources LO_GHZ FILE` writes the seeded noise sources
that benches/folding.sp includes, and without arguments the module is the
post of that bench.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from golnt import noise, trim
from golnt.ngdata import DataError, print_figure, read_table

PATHS = ("cg", "cs")
SIDES = ("p", "n")
SEEDS = {"cg": 1, "cs": 2}
SAMPLES_PER_PERIOD = 64     # noise sample rate, 64 f_LO
BAND_PERIODS = 16           # noise white to 16 f_LO
SETTLE_PERIODS = 20
FOLD_PERIODS = 400
HOLD_OFFSET = 10e-3
IF_BAND = (0.02, 0.25)      # analysed IF band, in units of f_LO
LO_DELAY = 18.75e-12        # lo_p crosses half the supply here, midway up its first edge
DECK = Path(__file__).resolve().parent.parent / "benches" / "folding.sp"


# NOISE SOURCES

def band_limited_noise(count, seed, band=BAND_PERIODS / SAMPLES_PER_PERIOD):
    """Unit-variance Gaussian samples with no content above `band` cycles a sample."""
    samples = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.fft.rfft(samples)
    spectrum[np.fft.rfftfreq(count) > band] = 0.0
    samples = np.fft.irfft(spectrum, count)
    return samples / samples.std()


def unit_density(lo):
    """One-sided density of a unit-variance sequence white to 16 f_LO, V^2/Hz."""
    return 1.0 / (BAND_PERIODS * lo)


def source_density(frequency, lo):
    """Density of the linearly interpolated sequence, V^2/Hz.

    Linear interpolation at the sample rate fs shapes the white band by sinc^4(f/fs).
    """
    shape = np.sinc(np.asarray(frequency, dtype=float) / (SAMPLES_PER_PERIOD * lo)) ** 4
    inside = np.asarray(frequency) <= BAND_PERIODS * lo * (1 + 1e-9)
    return unit_density(lo) * shape * inside


def pwl_source(name, node, samples, lo, per_line=6):
    step = 1.0 / (SAMPLES_PER_PERIOD * lo)
    pairs = [f"{k * step:.10e} {value:.6e}" for k, value in enumerate(samples)]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[start:start + per_line]))
    lines.append("+ )")
    return "\n".join(lines)


def write_sources(lo_ghz, path, periods=FOLD_PERIODS):
    lo = lo_ghz * 1e9
    count = (SETTLE_PERIODS + periods) * SAMPLES_PER_PERIOD + 1
    text = [f".param lo_ghz={lo_ghz:g} settle_periods={SETTLE_PERIODS} fold_periods={periods}",
            f"Vunit_density unit_density 0 {unit_density(lo):.10e}"]
    for path_name in PATHS:
        samples = band_limited_noise(count, SEEDS[path_name])
        text.append(pwl_source(f"Vnoise_{path_name}", f"noise_{path_name}", samples, lo))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")


# RUN LOG

def log_values(log, key):
    """{path: value} from lines 'key path value' of the run log."""
    values = {}
    for words in (line.split() for line in log.splitlines()):
        if len(words) == 3 and words[0] == key and words[1] in PATHS:
            values[words[1]] = float(words[2])
    missing = [path for path in PATHS if path not in values]
    if missing:
        raise DataError(f"the run log has no '{key}' for {missing}")
    return values


def log_lo(log):
    for words in (line.split() for line in log.splitlines()):
        if len(words) == 2 and words[0] == "folding_lo_hz":
            return float(words[1])
    raise DataError("the run log does not give the LO frequency")


def log_periods(log):
    """(settle, fold) periods of the noise transient, from the run log."""
    for words in (line.split() for line in log.splitlines()):
        if len(words) == 3 and words[0] == "folding_periods":
            return int(round(float(words[1]))), int(round(float(words[2])))
    raise DataError("the run log does not give the noise transient's periods")


# SHUNTS

def whole_periods(time, lo, periods=None):
    """Number of samples from the first that span whole LO periods (all of them by default)."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if time.size < 3 or np.max(np.abs(steps - steps.mean())) > 1e-3 * steps.mean():
        raise DataError("samples are not evenly spaced")
    available = int(math.floor((time[-1] - time[0]) * lo + 1e-6))
    periods = available if periods is None else periods
    if periods < 1 or periods > available:
        raise DataError(f"the window holds {available} LO periods, {periods} needed")
    count = int(round(periods / (lo * steps.mean())))
    return count


def held_resistances(plus, minus, lo, offset=HOLD_OFFSET, paths=PATHS):
    """{(path, side): ohm} from the mean currents of the held TIA inputs in two runs.

    In `plus` the p side sits offset above the common mode and the n side
    offset below, and `minus` swaps them. Each side's current moves by
    2 offset/R between the runs, while a current common to both runs drops out.
    """
    means = []
    for table in (plus, minus):
        count = whole_periods(table["time"], lo)
        means.append({name: np.mean(table[name][:count]) for name in table if name != "time"})
    resistance = {}
    for path in paths:
        for side, sign in (("p", 1.0), ("n", -1.0)):
            name = f"i(v{path}_{side})"
            step = sign * (means[1][name] - means[0][name])
            if step <= 0:
                raise DataError(f"{path} {side} side current moves by {step:.3g} A, not with its held offset")
            resistance[(path, side)] = 2.0 * offset / step
    return resistance


def node_admittance(table, path, lo):
    """{n: admittance} of the mixer node with both switches off, at the odd harmonics to 15."""
    frequency = table["frequency"].real
    admittance = {}
    for n in noise.HARMONICS:
        index = int(np.argmin(np.abs(frequency - n * lo)))
        if abs(frequency[index] - n * lo) > 1e-6 * lo:
            raise DataError(f"the {path} node table has no point at {n} f_LO")
        admittance[n] = 1.0 / complex(table[f"v({path}_sw)"][index])
        if admittance[n].real <= 0 or admittance[n].imag <= 0:
            raise DataError(f"{path} mixer node is not an RC shunt at {n} f_LO ({admittance[n]})")
    return admittance


def node_shunt(admittance, lo):
    """Shunt of the noise estimate at a TIA input, 2 R_out in parallel with 1/(2 f_LO C)."""
    capacitance = admittance[1].imag / (2 * np.pi * lo)
    out, switched = trim.mixer_shunts(admittance[1].real, capacitance, lo)
    return out * switched / (out + switched)


def harmonic_shunt(admittance, lo):
    """Shunt of ideal switches from the node conductance at every odd harmonic.

    A square wave of (v_p - v_n)/2 at the node draws 4 G(n f_LO)/(n pi)^2 from
    each held input for harmonic n, and each edge moves the charge of the
    capacitance at 15 f_LO. Past 15 f_LO the conductance is taken as flat.
    """
    conductance = sum(4.0 * admittance[n].real / (n * np.pi) ** 2 for n in noise.HARMONICS)
    conductance += 4.0 * admittance[noise.LAST_HARMONIC].real * noise.tail_sum() / np.pi ** 2
    capacitance = admittance[noise.LAST_HARMONIC].imag / (2 * np.pi * noise.LAST_HARMONIC * lo)
    return 1.0 / (conductance + 2.0 * lo * capacitance)


# FOLDING

def differential_density(time, i_p, i_n, lo, band=IF_BAND):
    """Mean one-sided density of i_p - i_n over the IF band, and the number of bins in it."""
    count = whole_periods(time, lo)
    step = (time[count] - time[0]) / count
    signal = np.asarray(i_p[:count]) - np.asarray(i_n[:count])
    signal = signal - signal.mean()
    window = np.hanning(count)
    spectrum = np.fft.rfft(signal * window)
    density = 2.0 * step * np.abs(spectrum) ** 2 / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(count, step)
    inside = (frequency >= band[0] * lo) & (frequency <= band[1] * lo)
    if inside.sum() < 10:
        raise DataError(f"only {inside.sum()} bins in the IF band")
    return float(np.mean(density[inside])), frequency[inside]


def injected_current(time, lo, seed, gain, settle, periods):
    """The seeded noise current of the bench at the given times, A."""
    count = (settle + periods) * SAMPLES_PER_PERIOD + 1
    samples = band_limited_noise(count, seed)
    return gain * np.interp(time, np.arange(count) / (SAMPLES_PER_PERIOD * lo), samples)


def commutated_prediction(time, injected, transfer_frequency, transfer, lo, delay=0.0):
    """i_p - i_n of ideal switches: the held-LO path current times a +-1 square wave.

    `time` is a uniform grid from zero, the path current is the injected
    current filtered by the held-LO transfer (taken as zero below its first
    point, which no odd harmonic brings into the IF band), and the square wave
    is +1 while lo_p is high, from `delay` on.
    """
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    frequency = np.fft.rfftfreq(time.size, step)
    response = np.interp(frequency, transfer_frequency, transfer.real, left=0.0, right=0.0) \
        + 1j * np.interp(frequency, transfer_frequency, transfer.imag, left=0.0, right=0.0)
    current = np.fft.irfft(np.fft.rfft(injected) * response, time.size)
    square = np.where(((time - delay) * lo) % 1.0 < 0.5, 1.0, -1.0)
    return square * current


def transfer_power(table, path):
    frequency = table["frequency"].real
    return frequency, np.abs(table[f"i(v{path}_p)"]) ** 2


def predicted_density(frequency, power, lo, gain, intermediate):
    """IF density of an ideal commutating switch after the held-LO transfer.

    Each odd harmonic n brings 2/(n pi) squared from both n f_LO - f and n f_LO + f.
    """
    total = np.zeros_like(np.asarray(intermediate, dtype=float))
    for n in range(1, 2 * BAND_PERIODS, 2):
        for rf in (n * lo - intermediate, n * lo + intermediate):
            density = gain ** 2 * source_density(rf, lo)
            total += (2.0 / (n * np.pi)) ** 2 * np.interp(rf, frequency, power, left=np.nan, right=0.0) * density
    if not np.all(np.isfinite(total)):
        raise DataError("the transfer table does not reach down to the lowest sideband")
    return float(np.mean(total))


def estimate_density(frequency, power, lo, gain, tail=True):
    """IF density by the estimate's harmonic weights, from the held-LO transfer at n f_LO."""
    densities = {n: float(np.interp(n * lo, frequency, power)) * gain ** 2 * float(source_density(n * lo, lo))
                 for n in noise.HARMONICS}
    if tail:
        return noise.fold(densities)
    return sum(noise.harmonic_weight(n) * densities[n] for n in noise.HARMONICS)


# POST

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise DataError(f"{log_path}: no run log")
    log = log_path.read_text(errors="replace")
    trim.check_mixer_cells(DECK.read_text(), DECK.name)
    lo = log_lo(log)
    gains = log_values(log, "noise_gain")

    ron = read_table(folder / "folding_ron.dat", required=("ron_cg", "ron_cs"))
    vectors = ("time",) + tuple(f"i(v{p}_{s})" for p in PATHS for s in SIDES)
    measured = {}
    for path in PATHS:
        measured.update(held_resistances(read_table(folder / f"folding_shunt_{path}_plus.dat", required=vectors),
                                         read_table(folder / f"folding_shunt_{path}_minus.dat", required=vectors),
                                         lo, paths=(path,)))
    for path in PATHS:
        node = node_admittance(read_table(folder / f"folding_node_{path}.dat",
                                          required=("frequency", f"v({path}_sw)")), path, lo)
        harness = node_shunt(node, lo)
        harmonic = harmonic_shunt(node, lo)
        switch = float(ron[f"ron_{path}"][0])
        for side in SIDES:
            error = 100.0 * (measured[(path, side)] / (harness + switch) - 1.0)
            print(f"# {path} {side}: {measured[(path, side)]:.1f} ohm in transient, "
                  f"{harness:.1f} ohm shunt and {switch:.1f} ohm switch in the estimate, "
                  f"{harmonic:.1f} ohm from every harmonic")
            print_figure("shunt_error_pct", abs(error))

    table = read_table(folder / "folding_noise.dat", required=vectors)
    settle, periods = log_periods(log)
    time = table["time"]
    full = np.arange(int(round(time[-1] / (time[1] - time[0]))) + 1) * (time[1] - time[0])
    first = int(round(time[0] / (time[1] - time[0])))
    for path in PATHS:
        transfer = read_table(folder / f"folding_transfer_{path}.dat", required=("frequency", f"i(v{path}_p)"))
        frequency, power = transfer_power(transfer, path)
        measured_density, intermediate = differential_density(
            time, table[f"i(v{path}_p)"], table[f"i(v{path}_n)"], lo)
        predicted = predicted_density(frequency, power, lo, gains[path], intermediate)
        harmonics = estimate_density(frequency, power, lo, gains[path], tail=False)
        estimate = estimate_density(frequency, power, lo, gains[path])

        # The same noise through ideal switches, which removes the spread of one realization
        injected = injected_current(full, lo, SEEDS[path], gains[path], settle, periods)
        commutated = commutated_prediction(full, injected, frequency, transfer[f"i(v{path}_p)"], lo, LO_DELAY)
        ideal_density, _ = differential_density(time, commutated[first:first + time.size], 0.0 * time, lo)

        uncertainty = 100.0 * math.sqrt(1.5 / len(intermediate))
        print(f"# {path} IF density {measured_density:.4g} A^2/Hz in transient over {len(intermediate)} bins "
              f"(about {uncertainty:.0f}% one sigma), {predicted:.4g} from the weights across the band, "
              f"{harmonics:.4g} from the weights at n f_LO, {estimate:.4g} with the tail, "
              f"{ideal_density:.4g} from the same noise through ideal switches")
        print_figure(f"fold_{path}_ratio", measured_density / predicted)
        print_figure(f"fold_{path}_estimate_ratio", measured_density / estimate)
        print_figure(f"fold_{path}_same_noise_ratio", measured_density / ideal_density)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "sources":
            write_sources(float(sys.argv[2]), sys.argv[3])
        elif len(sys.argv) == 5 and sys.argv[1] == "sources":
            write_sources(float(sys.argv[2]), sys.argv[3], int(sys.argv[4]))
        elif len(sys.argv) == 1:
            main()
        else:
            sys.exit("usage: python3 -m golnt.folding [sources LO_GHZ FILE [PERIODS]]")
    except (DataError, ValueError, KeyError) as error:
        sys.exit(f"folding: {error}")
