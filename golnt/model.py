"""Fit of the equivalent-baseband model and its two-tone run in range L."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from golnt import iip3
from golnt.ngdata import DataError, print_figure, read_table
from golnt.ngspice import operating_guess, run, write_spiceinit
from golnt.trim import core_source, mixer_shunts

ROOT = Path(__file__).resolve().parent.parent
FIT_HARNESS = ROOT / "benches" / "model_fit.sp"
OSDI = ROOT / "build" / "model" / "golnt_bb.osdi"
PATHS = ("cg", "cs")
RANGES = {"h": 1, "l": 0}

F_LO = 1.0e9
F_IF = 10e6
F_LOW = 100e3
SWEEP_VOLTS = 0.1                  # LNTA drive, each way
SWEEP_STEP = 0.005
TIA_SWEEP_AMPS = 600e-6            # each TIA input, each way
TIA_SWEEP_STEP = 1e-6              # 1 mV or less of linear side voltage up to 1 kohm
FIT_VOLTS = 0.06                   # window of the LNTA polynomial
FIT_SWING = 0.3                    # widest window of the output-stage polynomial, differential volts
LOAD_OHMS = 10e3
HOLD_AMPS = 1e-6                   # largest drive current at the operating point
FIT_CODE = 7                       # the worst of the eight for iip3_l, and the agreement's transistor run
# The differential TIA input impedance at the IF reaches the mixer input at
# the LO scaled by 2/pi^2, from the fundamental of the switching alone.
REFLECTION = 2.0 / math.pi ** 2

TWO_TONE_HZ = (10e6, 11e6)

# The tone currents into each TIA aim its two-tone peak (twice the linear side
# amplitude of a tone) at a share of its swing limit. Part of each current flows
# in the source resistance, so the peaks come out lower, most on tia_cs.
TONE_PEAKS = (0.25, 0.5)           # fit levels
CHECK_PEAK = 0.375                 # agreement level, between the fit levels
TONE_SETTLE = 0.15e-6
TONE_WINDOW = 1e-6
TONE_STEP = 2e-9
TONE_POINTS = 1000                 # uniform samples of the window after resampling
TWO_TONE_LEVELS_DBM = tuple(float(level) for level in range(-70, -15, 5))
TWO_TONE_SETTLE = 1e-6
TWO_TONE_WINDOW = 1e-6
TWO_TONE_STEP = 0.25e-9
IM3_TABLE = "im3_l.csv"

LNTA_VECTORS = ("v(sweep)", "i(vin_rf)", "i(vin_xp)", "i(vout_cg)", "i(vout_cs)")
OPERATING_VECTORS = ("v(rf_in)", "v(xcore.xp)", "v(xcore.gn)", "v(xcore.gp)", "v(cg_rf)", "v(cs_rf)")
OFFSETS = {"voff_rf": "v(rf_in)", "voff_xp": "v(xcore.xp)", "voff_gn": "v(xcore.gn)",
           "voff_gp": "v(xcore.gp)", "voff_cg": "v(cg_rf)", "voff_cs": "v(cs_rf)"}
HOLDS = ("rhold_rf", "rhold_xp", "rhold_gn", "rhold_gp", "rhold_cg", "rhold_cs")


# FIT DECK

def fit_netlist(header, cells):
    lines = ["* golnt model fit", f".include {header}", f".include {cells}", f".param code={FIT_CODE}",
             f".include {FIT_HARNESS}"]
    return "\n".join(lines) + "\n\n"


def operating_steps(source):
    """Solve the operating point and move the drive offsets onto it."""
    steps = ["set wr_singlescale", "set wr_vecnames", f'echo "lnta_core: {source}"', "op",
             f"wrdata operating.dat {' '.join(OPERATING_VECTORS)}"]
    for offset, vector in OFFSETS.items():
        steps += [f"let level = {vector}", f'set {offset} = "$&level"', f"alter {offset} dc = ${offset}"]
    return steps


def fit_control(source, vdd):
    steps = operating_steps(source)

    # AC at the LO and at baseband, range H then range L
    for name, level in RANGES.items():
        steps.append(f"alter vrange dc = {vdd * level:g}")
        steps += ["ac lin 1 1g 1g",
                  f"wrdata rf_{name}.dat v(rf_in) v(xcore.gn) v(xcore.gp) i(vsense_cg) i(vsense_cs)",
                  "let ratio = real(v(xcore.gp)/v(xcore.gn))", f'set ratio_{name} = "$&ratio"',
                  "alter @vs[acmag] = 0"]
        for path in PATHS:
            steps += [f"alter @itest_{path}[acmag] = 1", "ac lin 1 1g 1g",
                      f"wrdata test_{path}_{name}.dat v({path}_rf) i(vsense_{path}) v({path}_sw) "
                      f"v({path}_ip) i(vswitch_{path})",
                      f"alter @itest_{path}[acmag] = 0"]

        # mixer inputs with both switches off
        steps.append("alter vlo_p dc = 0")
        for path in PATHS:
            steps += [f"alter @itest_{path}_sw[acmag] = 1", "ac lin 1 1g 1g",
                      f"wrdata node_{path}_{name}.dat v({path}_sw)", f"alter @itest_{path}_sw[acmag] = 0"]
        steps.append(f"alter vlo_p dc = {vdd:g}")
        for path in PATHS:
            steps += [f"alter @iinj_{path}_p[acmag] = 0.5", f"alter @iinj_{path}_n[acmag] = 0.5",
                      f"ac dec 1 {F_LOW:g} {F_IF:g}",
                      f"wrdata inject_{path}_{name}.dat v({path}_ip,{path}_in) v(cg_op,cg_on) "
                      "v(cs_op,cs_on) v(bb_p,bb_n)",
                      f"alter @iinj_{path}_p[acmag] = 0", f"alter @iinj_{path}_n[acmag] = 0"]
        steps.append("alter @vs[acmag] = 1")

    # DC sweeps in range L, drives held at the operating point
    steps.append("alter vratio_gp dc = $ratio_l")
    steps += [f"alter {hold} = 1m" for hold in HOLDS]
    steps += [f"dc vsweep {-SWEEP_VOLTS:g} {SWEEP_VOLTS:g} {SWEEP_STEP:g}",
              f"wrdata lnta_dc.dat {' '.join(LNTA_VECTORS)}"]
    for path in PATHS:
        steps += [f"dc itia_{path} {-TIA_SWEEP_AMPS:g} {TIA_SWEEP_AMPS:g} {TIA_SWEEP_STEP:g}",
                  f"wrdata tia_{path}_dc.dat v({path}_op) v({path}_on)"]
    return ".control\n" + "\n".join(steps) + "\nquit\n.endc\n.end\n"


def tone_control(source, sources, drives):
    """Two-tone transients in range L, one for each (path, current) in `drives`.

    The LNTA outputs are held and both mixers switched off, and each TIA sees
    its source resistance at the IF in `sources`. The raw time points are
    written, because ngspice steps off the output grid (see resample).
    """
    steps = operating_steps(source)
    steps += ["alter vrange dc = 0", "alter vlo_p dc = 0"]
    steps += [f"alter {hold} = 1m" for hold in HOLDS]
    steps += [f"alter rsource_{path} = {sources[path]:.6g}" for path in PATHS]
    steps.append("save " + " ".join(f"{path}_op {path}_on" for path in PATHS))
    start = TONE_SETTLE - 4 * TONE_STEP
    stop = TONE_SETTLE + TONE_WINDOW + 4 * TONE_STEP
    counts = dict.fromkeys(PATHS, 0)
    for path, current in drives:
        tones = [f"@itone_{path}_{number + 1}[sin]" for number in range(len(TWO_TONE_HZ))]
        steps += [f"alter {tone} = [ 0 {current:.6g} {frequency:g} ]" for tone, frequency in zip(tones, TWO_TONE_HZ)]
        steps += [f"tran {TONE_STEP:g} {stop:g} {start:g} {TONE_STEP:g}",
                  f"wrdata tone_{path}_{counts[path]}.dat v({path}_op) v({path}_on)", "destroy all"]
        steps += [f"alter {tone} = [ 0 0 {frequency:g} ]" for tone, frequency in zip(tones, TWO_TONE_HZ)]
        counts[path] += 1
    return ".control\n" + "\n".join(steps) + "\nquit\n.endc\n.end\n"


# POLYNOMIALS

def polynomial_terms(x, y, window, degree=5):
    """Taylor coefficients (a1, a2, a3) of y(x) about x = 0, from the points within +-window."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise DataError("sweep and response differ in shape")
    inside = np.abs(x) <= window * (1 + 1e-9)
    if np.count_nonzero(inside) < degree + 3:
        raise DataError(f"{np.count_nonzero(inside)} sweep points inside +-{window:g}, {degree + 3} needed")
    if np.min(x[inside]) > -0.9 * window or np.max(x[inside]) < 0.9 * window:
        raise DataError("the sweep does not span its fit window")
    coefficients = np.polynomial.polynomial.polyfit(x[inside], y[inside], degree)
    return tuple(float(value) for value in coefficients[1:4])


# PARTS OF THE FIT

def lnta_curves(folder):
    """(gm, gm', gm'') of the CG path, of the CS path, and the input conductance, from the DC sweep.

    ngspice gives a source's current from its + node through it, so every
    sensed current flows into the core. The output terms are turned to currents
    leaving it, towards the mixer, as the AC transfers are.
    """
    table = read_table(Path(folder) / "lnta_dc.dat", required=LNTA_VECTORS)
    sweep = table["v(sweep)"]
    cg = tuple(-term for term in polynomial_terms(sweep, table["i(vout_cg)"], FIT_VOLTS))
    cs = tuple(-term for term in polynomial_terms(sweep, table["i(vout_cs)"], FIT_VOLTS))
    drawn = polynomial_terms(sweep, table["i(vin_rf)"] + table["i(vin_xp)"], FIT_VOLTS)
    middle = int(np.argmin(np.abs(sweep)))
    for vector in LNTA_VECTORS[1:]:
        if abs(table[vector][middle]) > HOLD_AMPS:
            raise DataError(f"{vector} is {table[vector][middle]:.3g} A at zero drive, so a hold missed the operating point")
    if cg[0] == 0 or cs[0] == 0:
        raise DataError("an LNTA path shows no transconductance")
    return cg, cs, drawn[0]


def single(table, name):
    return complex(np.atleast_1d(table[name])[0])


def lo_transfers(folder, name):
    """Per path at the LO: the LNTA output's short-circuit current per volt at rf_in and its
    impedance, the mixer input and the TIA input with the LO held, the switch node with both
    switches off, and the on switch.
    """
    folder = Path(folder)
    rf = read_table(folder / f"rf_{name}.dat", required=("v(rf_in)", "i(vsense_cg)", "i(vsense_cs)"))
    check_frequency(rf, F_LO, f"rf_{name}.dat")
    pin = single(rf, "v(rf_in)")
    if pin == 0:
        raise DataError(f"rf_{name}.dat: no signal at rf_in")
    result = {"pin": pin}
    for path in PATHS:
        test = read_table(folder / f"test_{path}_{name}.dat",
                          required=(f"v({path}_rf)", f"i(vsense_{path})", f"v({path}_sw)",
                                    f"v({path}_ip)", f"i(vswitch_{path})"))
        node = read_table(folder / f"node_{path}_{name}.dat", required=(f"v({path}_sw)",))
        check_frequency(test, F_LO, f"test_{path}_{name}.dat")
        check_frequency(node, F_LO, f"node_{path}_{name}.dat")
        output_node, sensed, switch_node, baseband, switched = (
            single(test, vector) for vector in (f"v({path}_rf)", f"i(vsense_{path})", f"v({path}_sw)",
                                                f"v({path}_ip)", f"i(vswitch_{path})"))
        switch_impedance = single(node, f"v({path}_sw)")
        if sensed in (0, 1) or switched == 0 or switch_impedance == 0:
            raise DataError(f"{path} mixer at {name}: the test currents do not split")
        output = output_node / (1.0 - sensed)
        held = output_node / sensed
        admittance = 1.0 / switch_impedance
        result[path] = {
            "transfer": single(rf, f"i(vsense_{path})") * (output + held) / output / pin,
            "output": output, "held": held, "baseband_rf": baseband / sensed,
            "switch": ((switch_node - baseband) / switched).real,
            "capacitance": admittance.imag / (2 * math.pi * F_LO), "conductance": admittance.real}
    return result


def baseband_transfers(folder, name):
    """Per path: TIA input impedance, transimpedance and output weight at the low point and at the IF."""
    result = {}
    for path in PATHS:
        file = Path(folder) / f"inject_{path}_{name}.dat"
        table = read_table(file, required=(f"v({path}_ip,{path}_in)", "v(cg_op,cg_on)",
                                           "v(cs_op,cs_on)", "v(bb_p,bb_n)"))
        check_frequency(table, (F_LOW, 1e6, F_IF), file.name)
        output = table[f"v({path}_op,{path}_on)"]
        if np.any(output == 0):
            raise DataError(f"{file.name}: no TIA output")
        result[path] = {"input": complex(table[f"v({path}_ip,{path}_in)"][-1]),
                        "transimpedance": complex(output[0]), "transimpedance_if": complex(output[-1]),
                        "weight": complex(table["v(bb_p,bb_n)"][0] / output[0])}
    return result


def check_frequency(table, expected, name):
    expected = np.atleast_1d(expected)
    frequency = np.atleast_1d(table.get("frequency", np.array([])).real)
    if frequency.shape != expected.shape or np.max(np.abs(frequency - expected) / expected) > 1e-6:
        raise DataError(f"{name}: frequencies {frequency} where {expected} expected")


def pole_hz(low, at_if, frequency=F_IF):
    """Pole of a one-pole transfer from its values at a low frequency and at `frequency`."""
    ratio = abs(at_if / low)
    if ratio >= 1:
        return 1e12
    return frequency / math.sqrt(1.0 / ratio ** 2 - 1.0)


def divider(output, mixer):
    """Share of a short-circuit current that leaves through `mixer`, as (ro, rmix) of a resistive divider."""
    share = abs(output / (output + mixer))
    if not 0 < share < 1:
        raise DataError(f"{output:.4g} ohm against {mixer:.4g} ohm gives a share of {share:.3f}")
    ro = abs(output)
    return ro, ro * (1.0 / share - 1.0)


def switched_capacitance(capacitance, lo=F_LO):
    """Resistance of the switch node's capacitance, charged to each TIA input in turn once a LO period."""
    if capacitance <= 0:
        raise DataError(f"switch node of {capacitance:.4g} F is not capacitive")
    return 1.0 / (2.0 * lo * capacitance)


def source_resistance(part, lo=F_LO):
    """Differential resistance that a TIA input pair sees with the LO running.

    Each side sees its on switch and, behind it, the LNTA output and the
    switched node capacitance as the noise estimate takes them.
    """
    if part["conductance"] <= 0 or part["capacitance"] <= 0:
        raise DataError(f"mixer input of {part['conductance']:.4g} S and {part['capacitance']:.4g} F is not an RC load")
    output, switched = mixer_shunts(part["conductance"], part["capacitance"], lo)
    return 2.0 * (part["switch"] + output * switched / (output + switched))


def summing_resistors(weight_cg, weight_cs, load=LOAD_OHMS):
    """Each side's summing resistors from the two path weights into the differential load."""
    if weight_cg <= 0 or weight_cs >= 0:
        raise DataError(f"path weights {weight_cg:.4g} and {weight_cs:.4g}: CG positive and CS crossed expected")
    rest = 1.0 - weight_cg - abs(weight_cs)
    if rest <= 0:
        raise DataError("path weights leave nothing for the load")
    total = (2.0 / load) / rest
    return 1.0 / (weight_cg * total), 1.0 / (abs(weight_cs) * total)


def output_stage(folder, path, transimpedance):
    """Swing limit of one TIA's output stage, and its even-order and cubic terms at DC, from its DC sweep.

    Each output side is fitted against the linear side voltage x. The limit is
    the smaller excursion from the common mode before the outputs fold back.
    The terms at DC are kept as notes only, because the loop gain at the IF is
    far lower and stage_terms fits the model's terms there.
    """
    table = read_table(Path(folder) / f"tia_{path}_dc.dat", required=(f"v({path}_op)", f"v({path}_on)"))
    current = table.get("i-sweep")
    if current is None:
        raise DataError(f"tia_{path}_dc.dat has no sweep vector")
    positive, negative = table[f"v({path}_op)"], table[f"v({path}_on)"]
    differential = positive - negative
    common = 0.5 * (positive + negative)
    middle = int(np.argmin(np.abs(current)))

    # The sweep source drives one input and draws from the other, so a current
    # I is a differential current 2 I, and each side moves by I times the
    # differential transimpedance. The polynomial window is the smaller of
    # FIT_SWING / 2 and half the swing, so that a stage which limits early is
    # fitted below its limit and not refused.
    linear = current * transimpedance
    excursions = np.concatenate([positive, negative]) - common[middle]
    swing = min(np.max(excursions), -np.min(excursions))
    if swing <= 0:
        raise DataError(f"TIA {path}: the outputs do not leave the operating point both ways")
    window = min(FIT_SWING / 2.0, swing / 2.0)
    a1, _, a3 = polynomial_terms(linear, differential / 2.0, window)
    _, c2, _ = polynomial_terms(linear, common - common[middle], window)
    if not 0.5 < a1 < 2.0:
        raise DataError(f"TIA {path}: DC gain {a1:.3f} of the AC one")
    return swing, c2 / a1, a3 / a1


# TWO-TONE AT THE IF

def tone_currents(swing, transimpedance_if, peaks=TONE_PEAKS):
    """Tone current of each level into one TIA, from its swing limit and its transimpedance at the IF.

    A source current I moves each output side by I times the differential
    transimpedance, and two equal tones peak at twice the amplitude of one.
    """
    if not swing > 0 or not abs(transimpedance_if) > 0:
        raise DataError(f"swing {swing:.4g} V and transimpedance {abs(transimpedance_if):.4g} ohm give no drive")
    return [peak * swing / (2.0 * abs(transimpedance_if)) for peak in peaks]


def resample(time, signal, grid):
    """Signal at the grid times by cubic Lagrange interpolation through the four nearest raw points.

    ngspice leaves the output grid after its first steps and cuts a step now and
    then, and linearize interpolates linearly, which put spurs about 70 dB below
    the tones at a 2 ns step, level with the products at a quarter of the swing.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise DataError("time and signal differ in shape")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise DataError("time runs backwards in the transient")
    keep = np.concatenate([[True], steps > 0])
    time, signal = time[keep], signal[keep]

    first = np.searchsorted(time, grid) - 2
    if first.size == 0 or first.min() < 0 or first.max() + 3 >= time.size:
        raise DataError(f"the transient from {time[0]:.4g} to {time[-1]:.4g} s does not cover the window")
    result = np.zeros(len(grid))
    for j in range(4):
        weight = np.ones(len(grid))
        for m in range(4):
            if m != j:
                weight *= (grid - time[first + m]) / (time[first + j] - time[first + m])
        result += weight * signal[first + j]
    return result


def phasors(grid, signal, frequencies):
    """Complex peak amplitude of each frequency over a uniform grid of whole periods, end left out."""
    grid = np.asarray(grid, dtype=float)
    span = (grid[-1] - grid[0]) * grid.size / (grid.size - 1)
    for frequency in frequencies:
        periods = frequency * span
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise DataError(f"window of {span:.4g} s holds {periods:.4f} periods of {frequency:.4g} Hz")
    return [2.0 * np.mean(signal * np.exp(-2j * np.pi * frequency * (grid - grid[0]))) for frequency in frequencies]


def tone_phasors(folder, path, index):
    """Tones and products of the side voltage (op - on) / 2 of one two-tone level, and the common mode at f2 - f1."""
    name = f"tone_{path}_{index}.dat"
    table = read_table(Path(folder) / name, required=("time", f"v({path}_op)", f"v({path}_on)"))
    grid = TONE_SETTLE + TONE_WINDOW * np.arange(TONE_POINTS) / TONE_POINTS
    positive = resample(table["time"], table[f"v({path}_op)"], grid)
    negative = resample(table["time"], table[f"v({path}_on)"], grid)
    f1, f2 = TWO_TONE_HZ
    side = iip3.TwoTone(*phasors(grid, (positive - negative) / 2.0, (f1, f2, 2 * f1 - f2, 2 * f2 - f1)))
    (common,) = phasors(grid, (positive + negative) / 2.0, (f2 - f1,))
    weaker, stronger = sorted((abs(side.f1), abs(side.f2)))
    if weaker <= 0 or 20.0 * math.log10(stronger / weaker) > iip3.TONE_MISMATCH_DB:
        raise DataError(f"{name}: tones of {abs(side.f1):.4g} and {abs(side.f2):.4g} V")
    return side, common


def level_terms(side, common):
    """Tone amplitude, cubic term at each product and even term of one level, the terms complex.

    For x = X1 cos(w1 t + p1) + X2 cos(w2 t + p2), a term k3 x^3 gives 3/4 k3 X1^2 X2
    at 2 w1 - w2 with the phase 2 p1 - p2, and k2 x^2 gives k2 X1 X2 at w2 - w1.
    """
    low = 4.0 / 3.0 * side.im3_low / (side.f1 ** 2 * np.conj(side.f2))
    high = 4.0 / 3.0 * side.im3_high / (side.f2 ** 2 * np.conj(side.f1))
    even = common / (side.f2 * np.conj(side.f1))
    return math.sqrt(abs(side.f1) * abs(side.f2)), low, high, even


def small_signal(amplitudes, values):
    """Value at zero amplitude of a term that moves as the square of the amplitude, from two levels."""
    (lower, upper), (at_lower, at_upper) = amplitudes, values
    if not (0 < lower and 1.1 * lower < upper and math.isfinite(upper)):
        raise DataError(f"levels of {lower:.4g} and {upper:.4g} V do not separate the orders")
    return (at_lower * upper ** 2 - at_upper * lower ** 2) / (upper ** 2 - lower ** 2)


def signed(value):
    """Magnitude with the sign of the real part, as k_cg and alpha are taken."""
    if not (abs(value) > 0 and math.isfinite(abs(value))):
        raise DataError(f"term of {value}")
    return abs(value) if value.real >= 0 else -abs(value)


def stage_terms(folder, path):
    """Even and cubic terms of one TIA's output stage at the IF, and the phase of the cubic term in degrees.

    Both fit levels are extrapolated to zero amplitude, which leaves out the
    fifth-order growth between them, so the cubic term is the small-signal one
    that the intercept reads. The worse of the two products is kept, as the
    two-tone bench reads it. The products lie well off phase with the tones,
    because the loop gain at the IF is far from real, and a real k3 keeps their
    size with the sign of their in-phase part.
    """
    levels = [level_terms(*tone_phasors(folder, path, index)) for index in range(len(TONE_PEAKS))]
    amplitudes = [level[0] for level in levels]
    low, high, even = (small_signal(amplitudes, [level[column] for level in levels]) for column in (1, 2, 3))
    cubic = high if abs(high) >= abs(low) else low
    return signed(even), signed(cubic), math.degrees(np.angle(cubic))


def stage_im3_dbc(folder, path, index):
    """Worse product against the weaker tone of one TIA two-tone level, dBc, and its tone amplitude on a side."""
    side, _ = tone_phasors(folder, path, index)
    product = max(abs(side.im3_low), abs(side.im3_high))
    if not product > 0:
        raise DataError(f"TIA {path}, level {index}: no product")
    return 20.0 * math.log10(product / min(abs(side.f1), abs(side.f2))), math.sqrt(abs(side.f1) * abs(side.f2))


def check_source(log, source):
    if f"lnta_core: {source}" not in log:
        raise DataError("the fit log does not say which lnta_core was simulated")


def fit(folder, header, cells, vdd, check=False):
    """Every model parameter at the run's corner, per range, and notes.

    With `check`, each TIA also runs a two-tone level at CHECK_PEAK for the agreement bench.
    """
    folder = Path(folder)
    source = core_source(Path(cells).read_text())
    write_spiceinit(folder, ROOT)
    netlist = fit_netlist(header, cells)
    ranges = [f"alter vrange dc = {vdd * level:g}" for level in RANGES.values()]
    circuit = netlist + operating_guess(netlist, folder, ranges)
    deck = folder / "model_fit.sp"
    deck.write_text(circuit + fit_control(source, vdd))
    check_source(run(deck, folder), source)
    parameters, notes = parameters_from_tables(folder)

    # TIA TWO-TONE AT THE IF
    peaks = TONE_PEAKS + ((CHECK_PEAK,) if check else ())
    baseband = baseband_transfers(folder, "l")
    lo = lo_transfers(folder, "l")
    sources = {path: source_resistance(lo[path]) for path in PATHS}
    drives = [(path, current) for path in PATHS for current in
              tone_currents(parameters["l"][f"vsw_{path}"], baseband[path]["transimpedance_if"], peaks)]
    for path in PATHS:
        notes[f"tia_source_{path}_ohm"] = sources[path]
    deck = folder / "model_tones.sp"
    deck.write_text(circuit + tone_control(source, sources, drives))
    check_source(run(deck, folder), source)
    for path in PATHS:
        k2, k3, notes[f"k3_phase_{path}_deg"] = stage_terms(folder, path)
        for name in RANGES:
            parameters[name].update({f"k2_{path}": k2, f"k3_{path}": k3})
    return parameters, notes


def parameters_from_tables(folder):
    """Model parameters per range but the output-stage terms, and notes, from the fit run's tables."""
    cg, cs, drawn = lnta_curves(folder)
    rb = 1.0 / (drawn - cg[0])
    if rb <= 0:
        raise DataError(f"input conductance {drawn:.4g} S below the CG transconductance {cg[0]:.4g} S")

    parameters, notes = {}, {"gm2_cg": cg[1], "gm2_cs": cs[1]}
    for name in RANGES:
        lo = lo_transfers(folder, name)
        baseband = baseband_transfers(folder, name)
        values = {"rb": rb, "gm_cg": cg[0], "gm3_cg": cg[2], "gm_cs": cs[0], "gm3_cs": cs[2]}
        ratio_cg = lo["cg"]["transfer"] / cg[0]
        ratio_cs = lo["cs"]["transfer"] / cs[0]
        values["k_cg"] = abs(ratio_cg) * np.sign(ratio_cg.real)
        values["alpha"] = abs(ratio_cs) * np.sign(ratio_cs.real)
        for path in PATHS:
            part, tia_input = lo[path], baseband[path]["input"]
            running = part["held"] - part["baseband_rf"] + REFLECTION * tia_input
            values[f"ro_{path}"], values[f"rmix_{path}"] = divider(part["output"], running)
            values[f"rsc_{path}"], values[f"rtia_{path}"] = divider(
                switched_capacitance(part["capacitance"]), part["switch"] + tia_input)
            tia = baseband[path]
            values[f"rt_{path}"] = tia["transimpedance"].real
            values[f"fp_{path}"] = pole_hz(tia["transimpedance"], tia["transimpedance_if"])
        values["rsum_cg"], values["rsum_cs"] = summing_resistors(
            baseband["cg"]["weight"].real, baseband["cs"]["weight"].real)
        parameters[name] = values
        notes[f"path_phase_{name}_deg"] = math.degrees(np.angle(lo["cs"]["transfer"] / lo["cg"]["transfer"]))

    for path in PATHS:
        vsw, notes[f"k2_dc_{path}"], notes[f"k3_dc_{path}"] = output_stage(folder, path, parameters["l"][f"rt_{path}"])
        for name in RANGES:
            parameters[name][f"vsw_{path}"] = vsw
    return parameters, notes


# MODEL RUNS

def model_deck(parameters, levels_emf, tones, table_prefix):
    """Transient deck of the model, one run per EMF level, tones in `tones`."""
    values = " ".join(f"{name}={value:.8g}" for name, value in sorted(parameters.items()))
    sources = []
    node = "src"
    for index, frequency in enumerate(tones):
        following = "0" if index == len(tones) - 1 else f"src{index + 1}"
        sources.append(f"Vtone{index} {node} {following} dc 0 sin(0 1 {frequency:g})")
        node = following
    # The sample that ngspice writes at the start time is off by a few parts in
    # 1e5, which is a flat floor 150 dB below the tones. Saving starts a step
    # early and settled() drops that sample.
    start = TWO_TONE_SETTLE - TWO_TONE_STEP
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    lines = ["* golnt equivalent-baseband model", *sources,
             "Rs src rf 50",
             "Nmodel rf bb_p bb_n golnt_bb_model",
             f".model golnt_bb_model golnt_bb {values}",
             f"Rload bb_p bb_n {LOAD_OHMS:g}", "Cload bb_p bb_n 1p",
             ".control", "set wr_singlescale", "set wr_vecnames", "save src rf bb_p bb_n"]
    for index, emf in enumerate(levels_emf):
        lines += [f"alter @vtone{number}[sin] = [ 0 {emf:.8g} {frequency:g} ]"
                  for number, frequency in enumerate(tones)]
        lines += [f"tran {TWO_TONE_STEP:g} {stop:g} {start:g} {TWO_TONE_STEP:g}",
                  "linearize src rf bb_p bb_n",
                  f"wrdata {table_prefix}_{index}.dat src rf bb_p bb_n", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled(table):
    """The rows of a model run from the settling time on."""
    time = table["time"]
    keep = time >= TWO_TONE_SETTLE - 0.5 * TWO_TONE_STEP
    if not np.any(keep) or abs(time[keep][0] - TWO_TONE_SETTLE) > 0.5 * TWO_TONE_STEP:
        raise DataError(f"the model run has no sample at {TWO_TONE_SETTLE:g} s")
    if np.count_nonzero(~keep) != 1:
        raise DataError(f"{np.count_nonzero(~keep)} samples before {TWO_TONE_SETTLE:g} s, one expected")
    return {name: values[keep] for name, values in table.items()}


def write_model_spiceinit(folder):
    if not OSDI.is_file():
        raise DataError(f"{OSDI} is missing, run make {OSDI.relative_to(ROOT)}")
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")


def emf_for_dbm(level_dbm):
    return math.sqrt(8.0 * iip3.SOURCE_OHMS * 1e-3 * 10.0 ** (level_dbm / 10.0))


def two_tone(folder, parameters):
    """Input levels, fundamental and worse IM3 in dB, from the model in range L."""
    folder = Path(folder)
    emfs = [emf_for_dbm(level) for level in TWO_TONE_LEVELS_DBM]
    deck = folder / "model_two_tone.sp"
    deck.write_text(model_deck(parameters, emfs, TWO_TONE_HZ, "two_tone"))
    write_model_spiceinit(folder)
    run(deck, folder)
    levels, fundamentals, products = [], [], []
    for index in range(len(emfs)):
        table = settled(read_table(folder / f"two_tone_{index}.dat", required=("time", "src", "bb_p", "bb_n")))
        source = iip3.two_tone_amplitudes(table["time"], table["src"], *TWO_TONE_HZ)
        output = iip3.two_tone_amplitudes(table["time"], table["bb_p"] - table["bb_n"], *TWO_TONE_HZ)
        fundamental, product = iip3.output_powers_db(output)
        levels.append(iip3.available_power_dbm(min(source.f1, source.f2)))
        fundamentals.append(fundamental)
        products.append(product)
    return levels, fundamentals, products


def conversion_gain_db(folder, parameters, name):
    """Model gain from the rf pin to the output for one small tone at the IF."""
    folder = Path(folder)
    deck = folder / f"model_gain_{name}.sp"
    deck.write_text(model_deck(parameters, [2e-3], (F_IF,), f"gain_{name}"))
    write_model_spiceinit(folder)
    run(deck, folder)
    table = settled(read_table(folder / f"gain_{name}_0.dat", required=("time", "rf", "bb_p", "bb_n")))
    pin = iip3.tone_amplitude(table["time"], table["rf"], F_IF)
    output = iip3.tone_amplitude(table["time"], table["bb_p"] - table["bb_n"], F_IF)
    if pin <= 0 or output <= 0:
        raise DataError(f"model gain run {name}: no tone")
    return 20.0 * math.log10(output / pin)


def stage_alone(parameters, path):
    """Parameters that leave one TIA as the only nonlinearity: the other path's gm and the LNTA cubic terms at zero."""
    other = {"cg": "cs", "cs": "cg"}[path]
    return dict(parameters, gm3_cg=0.0, gm3_cs=0.0, **{f"gm_{other}": 0.0})


def stage_emf(values, path, amplitude, frequency=F_IF):
    """EMF of each tone that gives one TIA of the model a linear side amplitude `amplitude` at `frequency`."""
    node = 1.0 / (1.0 / values["rb"] + values["gm_cg"])
    current = values["k_cg"] * values["gm_cg"] if path == "cg" else values["alpha"] * values["gm_cs"]
    current *= (2.0 / math.pi * values[f"ro_{path}"] / (values[f"ro_{path}"] + values[f"rmix_{path}"])
                * values[f"rsc_{path}"] / (values[f"rsc_{path}"] + values[f"rtia_{path}"]))
    side = abs(values[f"rt_{path}"] * current / (1.0 + 1j * frequency / values[f"fp_{path}"])) / 2.0
    side *= node / (node + iip3.SOURCE_OHMS)
    if not side > 0:
        raise DataError(f"the model passes no signal to TIA {path}")
    return amplitude / side


def stage_model_im3_dbc(folder, parameters, path, amplitude, prefix="stage"):
    """Worse product against the weaker tone at the model's output, dBc, with one TIA driven alone."""
    folder = Path(folder)
    alone = stage_alone(parameters, path)
    deck = folder / f"model_{prefix}_{path}.sp"
    deck.write_text(model_deck(alone, [stage_emf(alone, path, amplitude)], TWO_TONE_HZ, f"{prefix}_{path}"))
    write_model_spiceinit(folder)
    run(deck, folder)
    table = settled(read_table(folder / f"{prefix}_{path}_0.dat", required=("time", "bb_p", "bb_n")))
    output = iip3.two_tone_amplitudes(table["time"], table["bb_p"] - table["bb_n"], *TWO_TONE_HZ)
    fundamental, product = iip3.output_powers_db(output)
    return product - fundamental


def write_im3_table(path, levels, fundamentals, products):
    """The two-tone sweep as the CSV that make im3 draws: input dBm per tone, outputs in dB re 1 V peak."""
    rows = ["level,fundamental,im3"]
    rows += [f"{level:.4f},{fundamental:.4f},{product:.4f}"
             for level, fundamental, product in zip(levels, fundamentals, products)]
    Path(path).write_text("\n".join(rows) + "\n")


def print_parameters(parameters, notes):
    for name, values in parameters.items():
        print(f"# range {name.upper()}: " + ", ".join(f"{key} {value:.4g}" for key, value in sorted(values.items())))
    for key, value in notes.items():
        print(f"# {key} {value:.4g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters, notes = fit(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            float(os.environ["SIGNOFF_VDD"]))
    print_parameters(parameters, notes)
    levels, fundamentals, products = two_tone(folder, parameters["l"])
    for level, fundamental, product in zip(levels, fundamentals, products):
        print(f"# {level:.2f} dBm per tone: fundamental {fundamental:.2f} dB, IM3 {product:.2f} dB")
    write_im3_table(folder / IM3_TABLE, levels, fundamentals, products)
    print_figure("iip3_l_dbm", iip3.iip3_dbm(levels, fundamentals, products))
    print_figure("gm2_cg_ma_per_v2", 1e3 * notes["gm2_cg"])
    print_figure("gm2_cs_ma_per_v2", 1e3 * notes["gm2_cs"])


if __name__ == "__main__":
    try:
        main()
    except (DataError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
