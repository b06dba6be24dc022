"""Block runs at the corner that give the behavioural model its parameters."""

import copy
import itertools
import re

import numpy as np

import measure
import ilfd_preset
import pfd
import reference
import sampling
from spice import CPU_SECONDS, ROOT, BenchError, control, kicks, logic_source, ngspice, options
from vco import body

F_TARGET = 8.0e9
BITS = 4
CODES = range(16)
TEMPERATURES = (-40.0, 125.0)
WINDOW_EDGE = 0.3

# Oscillator steps: the first holds through start-up, a band change settles slower than a tune change.
# After start-up the frequency falls with a 4.4 ns time constant and stands about 1.6 MHz high at 16 ns,
# which moves the lock point's vt by a few mV and leaves K_v alone.
FIRST = 16e-9
BAND_DWELL = 10e-9
TUNE_DWELL = 6e-9
COUNT = 3e-9
EDGE = 100e-12
SETTLED = 2e-3
STARTED = 0.1

# The codes at mid-window fix the four bit weights with one code over. The tune points span the whole
# of 0 to vdd, 0.05 vdd apart inside the window so that each varactor group's step holds four or more
# of them, and they rise from 0 in steps of about the same frequency. The tank settles slowly after a
# tune step (a 4.4 ns tail and a slower one), so a point of the sweep reads a few MHz below one held at
# its vt from the start, 8 MHz at typ mid-window. Steps alike shift the curve in vt by about 10 mV
# rather than bend it, which keeps K_v.
BAND_CODES = (0, 1, 2, 4, 8, 15)
TUNE_POINTS = (0.0, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9, 1.0)

# varactor groups of the tank law, their common width's range in V, and the spreads of the centres over
# the measured vt from which the fit starts
GROUPS = 3
SHARED_WIDTH = True
WIDTH_RANGE = (0.04, 0.4)
GROUP_STARTS = ((0.3, 0.5, 0.75), (0.2, 0.45, 0.7), (0.35, 0.55, 0.8), (0.25, 0.6, 0.9))
LM_ITERATIONS = 100

# detector: the carrier runs off 8.0 GHz so that its phase at the sampling edge walks once round
# in SWEEP_CYCLES reference cycles, and each whole cycle after the start counts with its own phase
SWEEP_CYCLES = 6
SWEEP_HZ = reference.F_REF / SWEEP_CYCLES
DETECTOR_START = sampling.DETECTOR_START
DETECTOR_STOP = DETECTOR_START + (SWEEP_CYCLES + 1.5) * reference.T_REF

# filter: the AC sweep reaches far enough for the sampled loop's aliases, and the elements are fitted
# up to FIT_STOP, above which the rppd resistors' own capacitance departs from the five-element filter
AC_START, AC_STOP, AC_POINTS = 1e3, 1e10, 20
FIT_STOP = 1e9

# helper: fb offsets that bracket each zone edge, and pulses beyond the narrow edge for the pump current
HELPER_NARROW = [round(0.7 + 0.05 * k, 3) for k in range(11)] + [1.55, 1.7, 1.85]
HELPER_WIDE = [round(1.2 + 0.05 * k, 3) for k in range(10)]

# ILFD: every code in one free-running transient, then one injected run at the preset code with the
# injection DETUNE either side of twice its free-running frequency
ILFD_CODES = range(8)
ILFD_FIRST = 12e-9
ILFD_DWELL = 6e-9
# Code 4 is where the bank's largest bit turns on, and its switch nodes settle through the 20 kohm
# holders over about 5 ns, so that code is held longer.
ILFD_SLOW_CODE = 4
ILFD_SLOW_DWELL = 16e-9
ILFD_INJECT_FIRST = 16e-9
ILFD_INJECT_DWELL = 11e-9
ILFD_RAMP = 1e-9
ILFD_COUNT = 3e-9
ILFD_DRIFT = 0.5e-12
DETUNE = 20e6
CARRIER_KV = 1e9


def cpu_since(start):
    return sum(list(CPU_SECONDS.values())[start:])


def at_temperature(corner, temperature):
    """A copy of the corner whose header sets another temperature, with its own run folder."""
    moved = copy.copy(corner)
    text = corner.header.read_text()
    if not re.search(r"^\.temp\s+\S+", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"no .temp in {corner.header}")
    moved.dir = corner.dir / f"at_{temperature:g}C"
    moved.dir.mkdir(parents=True, exist_ok=True)
    moved.header = moved.dir / "header.spice"
    moved.header.write_text(re.sub(r"^\.temp\s+\S+", f".temp {temperature:g}", text,
                                   flags=re.IGNORECASE | re.MULTILINE))
    return moved


def temperature_of(corner):
    match = re.search(r"^\.temp\s+(\S+)", corner.header.read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"no .temp in {corner.header}")
    return float(match.group(1))


def far_temperature(temperature):
    """The end of -40 to 125 C farther from temperature."""
    return max(TEMPERATURES, key=lambda end: abs(end - temperature))


# ---------------------------------------------------------------- oscillator law

def bits(code):
    return np.array([(code >> bit) & 1 for bit in range(BITS)], dtype=float)


def law_groups(law):
    return [tuple(group) for group in law.get("groups", [])]


def law_inverse_square(law, code, vt):
    value = law["c0"] + float(np.dot(law["cb"], bits(code)))
    value += sum(term * vt ** (power + 1) for power, term in enumerate(law.get("p", [])))
    value += sum(height * np.tanh((vt - centre) / width) for height, centre, width in law_groups(law))
    return value


def law_slope(law, vt):
    """d(1/f^2)/dvt."""
    value = sum((power + 1) * term * vt ** power for power, term in enumerate(law.get("p", [])))
    value += sum(height / width / np.cosh((vt - centre) / width) ** 2 for height, centre, width in law_groups(law))
    return value


def law_frequency(law, code, vt):
    """f in GHz at a band code and vt."""
    value = law_inverse_square(law, code, vt)
    if not value > 0:
        raise measure.MeasureError(f"the law gives 1/f^2 = {value:.4g} at code {code}, vt {vt:.3f} V")
    return value ** -0.5


def law_kv(law, code, vt):
    """df/dvt in GHz/V."""
    return -0.5 * law_frequency(law, code, vt) ** 3 * law_slope(law, vt)


def group_rows(codes, vts, centres, widths):
    steps = np.tanh((vts[:, None] - np.asarray(centres)[None, :]) / np.asarray(widths)[None, :])
    return np.column_stack([np.ones_like(vts), np.array([bits(code) for code in codes]), steps])


def group_solution(codes, vts, frequency, centres, widths, sign):
    """The linear terms for given centres and widths, every group's height of the given sign or zero, and
    each point's weighted residual (GHz). Each subset of the groups is solved in turn, since with three
    groups that is cheaper than an active-set search and never misses the best."""
    rows = group_rows(codes, vts, centres, widths)
    weight = frequency ** 3 / 2
    target = weight / frequency ** 2
    fixed = 1 + BITS
    best = None
    for subset in itertools.product((False, True), repeat=len(centres)):
        columns = list(range(fixed)) + [fixed + k for k, used in enumerate(subset) if used]
        part, _, rank, _ = np.linalg.lstsq(rows[:, columns] * weight[:, None], target, rcond=None)
        if np.any(sign * part[fixed:] < 0):
            continue
        solution = np.zeros(rows.shape[1])
        solution[columns] = part
        error = weight * (rows @ solution) - target
        if best is None or error @ error < best[1] @ best[1]:
            best = (solution, error, rank == len(columns))
    return best


def bounded(value, low, high):
    return low + (high - low) * 0.5 * (1 + np.tanh(0.5 * value))


def unbounded(value, low, high):
    share = (value - low) / (high - low)
    return float(np.log(share / (1 - share)))


def fit_groups(codes, vts, frequency, sign, shared=SHARED_WIDTH):
    """Centres and widths of the varactor groups that fit the points best, one width for all if shared.

    Levenberg-Marquardt on the centres and widths, each held inside its range by a logistic map, with the
    linear terms solved at every trial. A few spreads of the centres are tried and the best kept, since
    two groups can settle on one step from a poor start.
    """
    tuned = np.unique(vts)
    low, high = float(tuned[0]), float(tuned[-1])
    count = 1 if shared else GROUPS

    def unpack(state):
        centres = bounded(state[:GROUPS], low, high)
        widths = np.broadcast_to(bounded(state[GROUPS:], *WIDTH_RANGE), (GROUPS,))
        order = np.argsort(centres)
        return centres[order], np.array(widths[order])

    def residual(state):
        return group_solution(codes, vts, frequency, *unpack(state), sign)[1]

    best = None
    for spread in GROUP_STARTS:
        for width in (0.1, 0.2):
            centres = [low + share * (high - low) for share in spread]
            state = np.array([unbounded(centre, low, high) for centre in centres]
                             + [unbounded(width, *WIDTH_RANGE)] * count)
            error = residual(state)
            cost, damping = float(error @ error), 1e-3
            for _ in range(LM_ITERATIONS):
                jacobian = np.empty((len(error), len(state)))
                for k in range(len(state)):
                    delta = np.zeros_like(state)
                    delta[k] = 1e-6
                    jacobian[:, k] = (residual(state + delta) - residual(state - delta)) / 2e-6
                gradient, curvature = jacobian.T @ error, jacobian.T @ jacobian
                while damping < 1e10:
                    step = np.linalg.solve(curvature + damping * np.diag(np.diag(curvature) + 1e-15), -gradient)
                    trial = residual(state + step)
                    if trial @ trial < cost:
                        state, error, cost = state + step, trial, float(trial @ trial)
                        damping = max(damping / 3, 1e-9)
                        break
                    damping *= 4
                if damping >= 1e10 or np.max(np.abs(step)) < 1e-9:
                    break
            if best is None or cost < best[0]:
                best = (cost, state)
    return unpack(best[1])


def fit_law(points):
    """c0, the bit weights and the varactor groups of 1/f^2 (f in GHz) from (code, vt, f_ghz) points.

    1/f^2 = c0 + sum cb_i b_i + sum a_g tanh((vt - v_g) / w), with GROUPS groups of one width w, whose
    centres lie inside the measured vt. Each row is weighted by f^3 / 2, so the least squares treats every
    point's frequency error alike.
    """
    points = [tuple(point) for point in points]
    terms = 1 + BITS + 2 * GROUPS + 1
    if len(points) < terms + 1:
        raise measure.MeasureError(f"{len(points)} oscillator points, at least {terms + 1} are needed for {terms} terms")
    codes = [point[0] for point in points]
    if any(int(code) != code or code not in CODES for code in codes):
        raise measure.MeasureError(f"band codes must be 0 to 15: {codes}")
    values = np.array([point[1:3] for point in points], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values[:, 1] <= 0):
        raise measure.MeasureError("every point needs a finite vt and a positive frequency")
    codes = [int(code) for code in codes]
    vts, frequency = values[:, 0], values[:, 1]
    if len(np.unique(vts)) < 2 * GROUPS + 2:
        raise measure.MeasureError(f"vt takes {len(np.unique(vts))} values, at least {2 * GROUPS + 2} are needed "
                                   f"for {GROUPS} varactor groups")
    if np.linalg.matrix_rank(group_rows(codes, vts, [0.0], [1.0])[:, :1 + BITS + 1]) < 1 + BITS + 1:
        raise measure.MeasureError("the points do not fix every bit weight (each bit must change somewhere)")

    # every group tunes the same way, the way the whole curve goes at the most tuned band
    band = max(set(codes), key=lambda code: np.ptp(vts[np.array(codes) == code]))
    inside = np.array(codes) == band
    order = np.argsort(vts[inside])
    sign = float(np.sign(frequency[inside][order][0] - frequency[inside][order][-1]))
    if sign == 0:
        raise measure.MeasureError(f"band {band} does not tune between vt {vts[inside].min():.3f} and "
                                   f"{vts[inside].max():.3f} V")
    centres, widths = fit_groups(codes, vts, frequency, sign)
    solution, _, fixed = group_solution(codes, vts, frequency, centres, widths, sign)
    if not fixed:
        raise measure.MeasureError(f"the varactor groups at {np.round(centres, 3).tolist()} V, "
                                   f"{np.round(widths, 3).tolist()} V wide, are not each fixed by the points")
    law = {"c0": float(solution[0]), "cb": [float(value) for value in solution[1:1 + BITS]],
           "groups": [[float(height), float(centre), float(width)]
                      for height, centre, width in zip(solution[1 + BITS:], centres, widths)]}
    law["points"] = [(code, float(vt), float(f), float((f - law_frequency(law, code, vt)) * 1e3))
                     for code, vt, f in zip(codes, vts, frequency)]
    return law


# measured tuning curve: 1/f^2 of the tuned band through a monotone cubic (PCHIP), moved to other bands
# by the bits' weights at mid-window, which the loopgain bench judges with

def pchip(x, y, query, derivative=False):
    """Monotone piecewise-cubic Hermite interpolation (Fritsch and Carlson) of y(x), or its slope."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    query = np.asarray(query, dtype=float)
    if x.ndim != 1 or y.shape != x.shape or len(x) < 3 or np.any(np.diff(x) <= 0):
        raise measure.MeasureError("the tuning table needs at least 3 points at rising vt")
    h, d = np.diff(x), np.diff(y) / np.diff(x)
    m = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            first, second = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (first + second) / (first / d[k - 1] + second / d[k])
    for end, inner, step, near, far in ((0, 1, h[0], d[0], d[1]), (-1, -2, h[-1], d[-1], d[-2])):
        slope = ((2 * step + h[inner]) * near - step * far) / (step + h[inner])
        if np.sign(slope) != np.sign(near):
            slope = 0.0
        elif np.sign(near) != np.sign(far) and abs(slope) > abs(3 * near):
            slope = 3 * near
        m[end] = slope
    k = np.clip(np.searchsorted(x, query) - 1, 0, len(x) - 2)
    step = x[k + 1] - x[k]
    t = (query - x[k]) / step
    if derivative:
        return ((6 * t * t - 6 * t) / step * y[k] + (3 * t * t - 4 * t + 1) * m[k]
                + (6 * t - 6 * t * t) / step * y[k + 1] + (3 * t * t - 2 * t) * m[k + 1])
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * step * m[k]
            + (3 * t ** 2 - 2 * t ** 3) * y[k + 1] + (t ** 3 - t ** 2) * step * m[k + 1])


def tuning_table(coded, tuned, band):
    """The tuned band's 1/f^2 against vt, and the bits' 1/f^2 weights at one vt, from (code, vt, f_ghz).

    The table takes the tuned band's points alone. At -40 C the oscillator still drifts by about 10 MHz
    over the codes' run, so a second reading of the band at mid-window from that run would put a kink
    in the curve.
    """
    if len({vt for _, vt, _ in coded}) != 1:
        raise measure.MeasureError("the band codes must share one vt")
    rows = np.array([np.concatenate(([1.0], bits(code))) for code, _, _ in coded])
    if len(coded) < 5:
        raise measure.MeasureError(f"{len(coded)} band codes, at least 5 are needed for the bit weights")
    weights, _, rank, _ = np.linalg.lstsq(rows, np.array([f for _, _, f in coded], dtype=float) ** -2, rcond=None)
    if rank < 5:
        raise measure.MeasureError("the band codes do not fix every bit weight")
    if any(code != band for code, _, _ in tuned):
        raise measure.MeasureError(f"every tune point must be at band {band}")
    tuned = sorted((vt, f ** -2) for _, vt, f in tuned)
    vts = np.array([vt for vt, _ in tuned])
    if len(vts) < 3 or np.any(np.diff(vts) <= 0):
        raise measure.MeasureError(f"band {band} needs at least 3 tune points at distinct vt")
    return {"band": band, "vt": vts, "inverse_square": np.array([value for _, value in tuned]),
            "cb": weights[1:]}


def table_inverse_square(table, code, vt, derivative=False):
    value = pchip(table["vt"], table["inverse_square"], vt, derivative)
    if derivative:
        return value
    return value + float(np.dot(table["cb"], bits(code) - bits(table["band"])))


def table_frequency(table, code, vt):
    """f in GHz at a band code and vt from the measured tuning curve."""
    value = table_inverse_square(table, code, vt)
    if not value > 0:
        raise measure.MeasureError(f"the tuning table gives 1/f^2 = {value:.4g} at code {code}, vt {vt:.3f} V")
    return value ** -0.5


def table_kv(table, code, vt):
    """df/dvt in GHz/V from the measured tuning curve."""
    return -0.5 * table_frequency(table, code, vt) ** 3 * table_inverse_square(table, code, vt, derivative=True)


def crossing(error, vdd):
    """The zero of error(vt) in 0 to vdd nearest mid-window, by bisection from a grid, or None."""
    grid = np.linspace(0.0, vdd, 241)
    values = np.array([error(vt) for vt in grid])
    changes = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if not len(changes):
        return None
    index = min(changes, key=lambda k: abs(grid[k] - vdd / 2))
    low, high = grid[index], grid[index + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if np.sign(error(middle)) == np.sign(values[index]):
            low = middle
        else:
            high = middle
    return float(0.5 * (low + high))


def table_lock_vt(table, code, vdd, target_ghz=F_TARGET / 1e9):
    """vt in 0 to vdd where the band reaches the target on the measured tuning curve, or None."""
    return crossing(lambda vt: table_inverse_square(table, code, vt) - target_ghz ** -2, vdd)


def table_band(table, vt, target_ghz=F_TARGET / 1e9):
    return min(CODES, key=lambda code: abs(table_frequency(table, code, vt) - target_ghz))


def nearest_band(law, vt, target_ghz=F_TARGET / 1e9):
    return min(CODES, key=lambda code: abs(law_frequency(law, code, vt) - target_ghz))


def lock_vt(law, code, vdd, target_ghz=F_TARGET / 1e9):
    """vt in 0 to vdd where the band reaches the target, nearest mid-window, or None."""
    return crossing(lambda vt: law_inverse_square(law, code, vt) - target_ghz ** -2, vdd)


# ---------------------------------------------------------------- oscillator runs

def step_schedule(steps):
    """End of every (code, vt) hold: a band change settles for BAND_DWELL, a tune change for TUNE_DWELL."""
    ends = [FIRST]
    for before, after in zip(steps, steps[1:]):
        ends.append(ends[-1] + (BAND_DWELL if after[0] != before[0] else TUNE_DWELL))
    return ends


def stepped_source(name, node, levels, ends, resistor):
    points = [(0.0, levels[0])]
    for end, before, after in zip(ends, levels, levels[1:]):
        if after != before:
            points += [(end, before), (end + EDGE, after)]
    wave = " ".join(f"{time:.4g} {value:.4f}" for time, value in points)
    return f"v{name} {node}_drive 0 pwl({wave})\nr{name} {node}_drive {node} {resistor}"


def oscillator_deck(corner, steps):
    ends = step_schedule(steps)
    bands = [stepped_source(f"b{bit}", f"b{bit}", [((code >> bit) & 1) * corner.vdd for code, _ in steps], ends, "1k")
             for bit in range(BITS)]
    tune = ["* tune through the vco bench's filter",
            stepped_source("tune", "vt", [vt for _, vt in steps], ends, "100"),
            "ctune vt vss 1.5p"]
    waves = ["v(tp)", "v(tn)"]
    title = "* kerfclk oscillator steps for the model's fit"
    return body(corner, title, corner.vdd, bands, tune) + control(waves, ends[-1])


def measure_steps(time, tp, tn, steps):
    """Frequency, differential amplitude and common mode over the end of every hold."""
    tank = tp - tn
    found = []
    for (code, vt), end in zip(steps, step_schedule(steps)):
        begin, half = end - COUNT, end - COUNT / 2
        inside = (time >= begin) & (time <= end)
        amplitude = (tank[inside].max() - tank[inside].min()) / 2
        if amplitude < STARTED:
            raise BenchError(f"band {code}, vt {vt:.3f} V: {amplitude:.3f} V of amplitude, "
                             "the oscillator is not running")
        try:
            frequency = measure.frequency(time, tank, begin, end)
            early, late = measure.frequency(time, tank, begin, half), measure.frequency(time, tank, half, end)
        except measure.MeasureError as error:
            raise BenchError(f"band {code}, vt {vt:.3f} V: {error}") from None
        if abs(early - late) > SETTLED * frequency:
            raise BenchError(f"band {code}, vt {vt:.3f} V: frequency not settled "
                             f"({early / 1e9:.4f} then {late / 1e9:.4f} GHz)")
        found.append({"code": code, "vt": vt, "f_ghz": frequency / 1e9, "amp": float(amplitude),
                      "common": float(np.mean(0.5 * (tp + tn)[inside]))})
    return found


def oscillator_run(corner, name, steps):
    folder = corner.dir / name
    ngspice(folder, name, oscillator_deck(corner, steps))
    waves = measure.read_wrdata(folder / "waves.txt")
    return measure_steps(waves["time"], waves["v(tp)"], waves["v(tn)"], steps)


def oscillator(corner, temperature=None, band=None):
    """The inverse-square tank law and the amplitude, from the vco with its tank loads at the corner.

    A few band codes at vt = vdd/2 give the bit weights, and vt stepped over 0 to vdd at one band near
    8.0 GHz gives the varactor. That band is the one nearest 8.0 GHz from the codes' own run, in a second
    transient, or the band given, in the same transient as the codes. Returns c0, cb (b0 first), groups
    ([a, centre V, width V] each), amp (differential peak at that band and vt = vdd/2, V), common (V), the
    band nearest 8.0 GHz at vt = vdd/2 by the measured curve, table (that curve), and points, the measured
    (code, vt, f in GHz, the law's error in MHz).
    """
    if temperature is not None:
        corner = at_temperature(corner, temperature)
    start = len(CPU_SECONDS)
    mid = round(corner.vdd / 2, 4)
    coded_steps = [(code, mid) for code in BAND_CODES]

    if band is None:
        coded = oscillator_run(corner, "oscillator_bands", coded_steps)
        bit_weights = fit_bands([(point["code"], point["f_ghz"]) for point in coded])
        tuned_band = min(CODES, key=lambda code: abs(bit_weights(code) - F_TARGET / 1e9))
        tuned = oscillator_run(corner, "oscillator_tune",
                               [(tuned_band, round(share * corner.vdd, 4)) for share in TUNE_POINTS])
    else:
        tuned_band = band
        steps = coded_steps + [(band, round(share * corner.vdd, 4)) for share in TUNE_POINTS]
        found = oscillator_run(corner, "oscillator", steps)
        coded, tuned = found[:len(coded_steps)], found[len(coded_steps):]

    coded = [(point["code"], point["vt"], point["f_ghz"]) for point in coded]
    tuned = [(point["code"], point["vt"], point["f_ghz"], point["amp"], point["common"]) for point in tuned]
    law = fit_law(coded + [point[:3] for point in tuned])
    worst = max(abs(point[3]) for point in law["points"])
    worst_tuned = max(abs(point[3]) for point in law["points"][len(coded):])
    table = tuning_table(coded, [point[:3] for point in tuned], tuned_band)
    middle = next(point for point in tuned if point[1] == mid)
    law.update(amp=middle[3], common=middle[4], band=table_band(table, mid), tuned_band=tuned_band,
               table=table, temperature=temperature_of(corner), worst_mhz=worst, worst_tuned_mhz=worst_tuned,
               cpu_s=cpu_since(start))
    print(f"fit oscillator ({corner.name}, {law['temperature']:g} C, schematic): band {law['band']} nearest "
          f"{F_TARGET / 1e9:.1f} GHz at vt {mid} V, tuned at band {tuned_band} with amplitude {law['amp']:.3f} V, "
          f"the law's worst error {worst:.2f} MHz over {len(law['points'])} points and {worst_tuned:.2f} MHz over "
          f"the tune points, {law['cpu_s']:.0f} CPU-s")
    print(f"  law: 1/f^2 = {law['c0']:.6f} + "
          + " + ".join(f"{weight:.6f} b{bit}" for bit, weight in enumerate(law["cb"]))
          + "".join(f" {height:+.6f} tanh((vt - {centre:.3f}) / {width:.3f})" for height, centre, width in law["groups"])
          + " (f in GHz)")
    print("  points (code, vt V, GHz, law's error MHz): "
          + ", ".join(f"({code}, {vt:.3f}, {f:.4f}, {error:+.2f})" for code, vt, f, error in law["points"]))
    return law


def fit_bands(found):
    """f in GHz against the code at one vt, from the bits' 1/f^2 weights: the band search's first guess."""
    rows = np.array([np.concatenate(([1.0], bits(code))) for code, _ in found])
    frequency = np.array([f for _, f in found], dtype=float)
    solution, _, rank, _ = np.linalg.lstsq(rows, frequency ** -2, rcond=None)
    if rank < rows.shape[1]:
        raise BenchError("the band codes do not fix every bit weight")
    return lambda code: float(np.dot(solution, np.concatenate(([1.0], bits(code)))) ** -0.5)


# ---------------------------------------------------------------- detector

def sinusoid(leads, currents):
    """offset + swing sin(2 pi (lead - null)) fitted to the mean pump current of each cycle.

    null is the zero of the sine term at which the current falls as the tank leads, so swing is
    negative for the loop's sign. kpd is the slope at the lock point, where the whole current falls
    through zero, in A/rad, and 0 where the offset outweighs the swing (no lock point).
    """
    leads = measure._series("leads", leads, 3)
    currents = measure._series("currents", currents, 3)
    if leads.shape != currents.shape:
        raise measure.MeasureError(f"{len(leads)} leads but {len(currents)} currents")
    basis = np.column_stack([np.ones_like(leads), np.sin(2 * np.pi * leads), np.cos(2 * np.pi * leads)])
    (offset, sine, cosine), _, rank, _ = np.linalg.lstsq(basis, currents, rcond=None)
    if rank < 3:
        raise measure.MeasureError(f"leads {leads.tolist()} do not fix a sinusoid (too few distinct ones)")
    amplitude = float(np.hypot(sine, cosine))

    # a sin(x) + b cos(x) = amplitude sin(x + angle), which falls through zero at x + angle = pi
    angle = float(np.arctan2(cosine, sine))
    null = ((np.pi - angle) / (2 * np.pi) + 0.5) % 1.0 - 0.5
    residual = float(np.max(np.abs(currents - basis @ np.array([offset, sine, cosine]))))
    kpd = amplitude * np.sqrt(1 - (offset / amplitude) ** 2) if abs(offset) < amplitude else 0.0
    return {"offset": float(offset), "swing": -amplitude, "null": float(null), "kpd": float(kpd), "residual": residual}


def secant_kpd(leads, currents):
    """Slope in A/rad between the two cycles either side of the falling zero of the current, or None.

    It sits between the sinusoid's K_pd and the steepest slope of a characteristic that clips.
    """
    order = np.argsort(np.asarray(leads) % 1.0)
    x = np.asarray(leads, dtype=float)[order] % 1.0
    y = np.asarray(currents, dtype=float)[order]
    x, y = np.append(x, x[0] + 1.0), np.append(y, y[0])
    falls = [k for k in range(len(x) - 1) if y[k] > 0 >= y[k + 1]]
    if len(falls) != 1:
        return None
    k = falls[0]
    return float((y[k] - y[k + 1]) / (x[k + 1] - x[k]) / (2 * np.pi))


def sweep_cycles(time, current, ck, tank, threshold, carrier_hz, start):
    """Lead of the tank at each falling edge of ck, in its own cycles, and each whole cycle's mean current."""
    edges = measure.crossings(time, ck, threshold, -1)
    edges = edges[edges > start]
    if len(edges) < 4:
        raise BenchError(f"{len(edges)} falling edge(s) of ck after {start * 1e9:.1f} ns, at least 4 are needed")
    periods = np.diff(edges)
    if np.any(np.abs(periods - reference.T_REF) > 0.01 * reference.T_REF):
        raise BenchError(f"ck periods {np.round(periods * 1e12, 1).tolist()} ps: an edge is missing or moving")
    falling = measure.crossings(time, tank, 0.0, -1)
    late = measure.phase_error(falling, edges[:-1], 1 / carrier_hz)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, charge)
    return -late * carrier_hz, np.diff(at_edges) / np.diff(edges)


def low_time(time, ck, threshold, start):
    """Mean time ck spends below threshold after start: the hold, during which the pump acts."""
    falling = measure.crossings(time, ck, threshold, -1)
    rising = measure.crossings(time, ck, threshold, +1)
    falling = falling[falling > start]
    spans = [rising[rising > edge][0] - edge for edge in falling if np.any(rising > edge)]
    if not spans:
        raise BenchError("ck never rises after a falling edge, so the hold cannot be found")
    return float(np.mean(spans))


def detector_end(corner, carrier, vc, name):
    folder = corner.dir / name
    text = sampling.body(corner, carrier, 0.0, held=True, vc=vc)
    moved = text.replace(f"f0={F_TARGET} ", f"f0={F_TARGET + SWEEP_HZ} ")
    if moved.count(f"f0={F_TARGET + SWEEP_HZ} ") != 1:
        raise BenchError("the sampling deck's carrier model has no f0 to move")
    ngspice(folder, "detector", moved + control(["i(vvc)", "v(ck)", "v(tp)", "v(tn)"], DETECTOR_STOP,
                                                osdi=[sampling.CARRIER]))
    waves = measure.read_wrdata(folder / "waves.txt")
    time, ck = waves["time"], waves["v(ck)"]
    leads, currents = sweep_cycles(time, waves["i(vvc)"], ck, waves["v(tp)"] - waves["v(tn)"], corner.vdd / 2,
                                   F_TARGET + SWEEP_HZ, DETECTOR_START)
    return dict(sinusoid(leads, currents), hold=low_time(time, ck, corner.vdd / 2, DETECTOR_START), vc=vc,
                secant=secant_kpd(leads, currents), leads=leads, currents=currents)


def held_detector(corner, vc, amplitude, common, name):
    """Mean pump current against the tank's lead at the sampling edge, with vc held at one level."""
    if not sampling.CARRIER.is_file():
        raise BenchError(f"{sampling.CARRIER} is missing: run make models")
    if not corner.reference_state:
        corner.reference_state, _ = reference.settle_reference(corner)
    mid = corner.vdd / 2
    carrier = {"coefficients": [0.0, 0.0, F_TARGET], "vt_lock": mid, "vt_mid": mid, "amp": amplitude, "common": common}
    found = detector_end(corner, carrier, vc, name)
    print(f"fit {name} ({corner.name}, schematic around the carrier at {amplitude:.3f} V): vc {vc:.3f} V, "
          f"K_pd {found['kpd'] * 1e6:.4f} uA/rad, offset {found['offset'] * 1e9:+.1f} nA, "
          f"swing {found['swing'] * 1e9:+.1f} nA, null {found['null']:+.4f} cycles, "
          f"hold {found['hold'] * 1e12:.0f} ps, {len(found['leads'])} cycles, residual "
          f"{found['residual'] * 1e9:.1f} nA, secant through the null "
          + ("none" if found["secant"] is None else f"{found['secant'] * 1e6:.4f} uA/rad"))
    return found


def detector(corner, amplitude=None, common=None):
    """Mean pump current against the tank's lead at the sampling edge, with vc held at each end of the window.

    The sampling blocks of the top level run as transistors around the carrier model, whose phase walks
    once round the carrier in SWEEP_CYCLES reference cycles. amplitude and common are the tank's from the
    oscillator fit (by default its own run). K_pd at any vc is the straight line between kpd_low and
    kpd_high; swing, offset, null and hold are the means of the two ends.
    """
    start = len(CPU_SECONDS)
    if amplitude is None or common is None:
        law = oscillator(corner)
        amplitude, common = law["amp"], law["common"]
    low = held_detector(corner, WINDOW_EDGE, amplitude, common, "detector_low")
    high = held_detector(corner, corner.vdd - WINDOW_EDGE, amplitude, common, "detector_high")
    result = window_ends(corner, low, high, start)
    print(f"fit detector ({corner.name}): {result['cpu_s']:.0f} CPU-s")
    return result


def window_ends(corner, low, high, start):
    """The detector's fit from its runs at both ends of the vc window, as detector returns it."""
    ends = {"low": low, "high": high}
    result = {key: 0.5 * (low[key] + high[key]) for key in ("swing", "offset", "null", "hold")}
    result.update(kpd_low=low["kpd"], kpd_high=high["kpd"], secant_low=low["secant"], secant_high=high["secant"],
                  vc_low=WINDOW_EDGE, vc_high=corner.vdd - WINDOW_EDGE, ends=ends, cpu_s=cpu_since(start))
    return result


def kpd_at(fit, vc, low="kpd_low", high="kpd_high"):
    """K_pd in A/rad at vc, on the straight line between the window's ends."""
    share = (vc - fit["vc_low"]) / (fit["vc_high"] - fit["vc_low"])
    return float(fit[low] + share * (fit[high] - fit[low]))


# ---------------------------------------------------------------- filter

def filter_impedances(frequency, r, c1, c2, r3, c3):
    """V(vc) and V(vt) for 1 A into vc of the filter: R in series with C1 and C2 on vc, then R3 and C3."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = s * c2 + s * c1 / (1 + s * r * c1) + s * c3 / (1 + s * r3 * c3)
    vc = 1 / admittance
    return vc, vc / (1 + s * r3 * c3)


def fit_filter(frequency, z_vc, z_vt):
    """R, C1, C2, R3 and C3 from the filter's measured transimpedances to vc and to vt.

    V(vc) / V(vt) = 1 + s R3 C3 gives R3 C3. V(vt) = (1 + s R C1) / (s b1 + s^2 b2 + s^3 b3) is then
    linear in R C1 and the b's once each row is divided by its numerator (two passes of that weighting
    turn the error into a relative one), and the b's give the capacitors.
    """
    frequency = np.asarray(frequency, dtype=float)
    z_vc, z_vt = np.asarray(z_vc, dtype=complex), np.asarray(z_vt, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 8 or z_vc.shape != frequency.shape or z_vt.shape != frequency.shape:
        raise measure.MeasureError("the filter fit needs at least 8 frequencies, each with both transimpedances")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z_vc)) and np.all(np.isfinite(z_vt))):
        raise measure.MeasureError("the filter's sweep holds a non-finite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the filter's frequencies must be positive and rise")
    if np.any(np.abs(z_vt) == 0):
        raise measure.MeasureError("the transimpedance to vt is zero at some frequency")
    s = 2j * np.pi * frequency

    ratio = (z_vc / z_vt - 1) / s
    weight = np.abs(s)
    tau3 = float(np.sum(weight * ratio.real) / np.sum(weight))

    numerator = np.ones_like(s)
    for _ in range(3):
        rows = np.column_stack([-s, s * z_vt, s ** 2 * z_vt, s ** 3 * z_vt]) / numerator[:, None]
        target = 1 / numerator
        stacked = np.vstack([rows.real, rows.imag])
        scale = np.linalg.norm(stacked, axis=0)
        solution, _, rank, _ = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)
        if rank < 4:
            raise measure.MeasureError("the sweep does not fix the filter's four terms")
        tau1, b1, b2, b3 = solution / scale
        numerator = 1 + s * tau1
    if not (tau1 > 0 and tau3 > 0 and b1 > 0 and b3 > 0 and abs(tau1 - tau3) > 0):
        raise measure.MeasureError(f"the sweep does not fit the filter: R C1 {tau1:.4g}, R3 C3 {tau3:.4g}, "
                                   f"b {b1:.4g} {b2:.4g} {b3:.4g}")
    c2 = b3 / (tau1 * tau3)
    c3 = (b2 - tau1 * c2 - b1 * tau3) / (tau1 - tau3)
    c1 = b1 - c2 - c3
    values = {"r": tau1 / c1, "c1": c1, "c2": c2, "r3": tau3 / c3, "c3": c3}
    if not all(value > 0 for value in values.values()):
        raise measure.MeasureError("the fitted filter has a non-positive element: "
                                   + ", ".join(f"{key} {value:.4g}" for key, value in values.items()))
    _, fitted = filter_impedances(frequency, **values)
    values["error"] = float(np.max(np.abs(fitted / z_vt - 1)))
    return values


def read_ac(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "vcr", "vci", "vtr", "vti"]:
        raise measure.MeasureError(f"{path}: not the filter sweep's columns")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise measure.MeasureError(f"{path}: non-numeric entry") from None
    if data.ndim != 2 or data.shape[0] < 8 or data.shape[1] != 5:
        raise measure.MeasureError(f"{path}: too few or ragged rows")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def filter_deck(corner):
    wire_ports = pfd.subckt_ports(ROOT / "spice" / "wires.sp", "wires")
    return "\n".join([
        "* kerfclk loop filter, pre low, 1 A into vc",
        corner.includes(),
        "vss vss 0 0",
        f"vmid vmid 0 {corner.vdd / 2}",
        "vpre pre 0 0",
        "xlpf vss vc vt vmid pre lpf",
        "xwires " + " ".join(port if port in ("vc", "vt", "vmid") else "vss" for port in wire_ports) + " wires",
        "rbias vc vmid 1e12",
        "iin vss vc dc 0 ac 1",
        options(),
        ".control",
        f"ac dec {AC_POINTS} {AC_START} {AC_STOP}",
        "let vcr = real(v(vc))",
        "let vci = imag(v(vc))",
        "let vtr = real(v(vt))",
        "let vti = imag(v(vt))",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "wrdata filter.txt vcr vci vtr vti",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def filter(corner):
    """The lpf cell with its wire loads, pre low: R, C1, C2, R3, C3 fitted to its transimpedance, and that
    measured transimpedance V(vt) / I(vc) against frequency for the loop."""
    start = len(CPU_SECONDS)
    folder = corner.dir / "filter"
    ngspice(folder, "filter", filter_deck(corner))
    frequency, z_vc, z_vt = read_ac(folder / "filter.txt")
    fitted = frequency <= FIT_STOP
    values = fit_filter(frequency[fitted], z_vc[fitted], z_vt[fitted])
    values.update(frequency=frequency, z=z_vt, cpu_s=cpu_since(start))
    print(f"fit filter ({corner.name}, schematic with its wire loads): R {values['r'] / 1e3:.2f} kohm, "
          f"C1 {values['c1'] * 1e12:.2f} pF, C2 {values['c2'] * 1e12:.3f} pF, R3 {values['r3'] / 1e3:.2f} kohm, "
          f"C3 {values['c3'] * 1e12:.3f} pF, worst error against the sweep up to {FIT_STOP / 1e9:g} GHz "
          f"{values['error'] * 100:.2f} %, "
          f"{values['cpu_s']:.1f} CPU-s")
    return values


# ---------------------------------------------------------------- helper pump

def helper_schedule():
    cycles = [pfd.Cycle(0, "start", clr=1) for _ in range(2)] + [pfd.Cycle(0, "lock") for _ in range(2)]
    cycles += [pfd.Cycle(-0.7, "gap"), pfd.Cycle(-1.4, "gap")]
    cycles += [pfd.Cycle(-delta, "narrow") for delta in reversed(HELPER_NARROW)]
    cycles += [pfd.Cycle(delta, "narrow") for delta in HELPER_NARROW]
    cycles += [pfd.Cycle(delta, "wide", wide=1) for delta in reversed(HELPER_WIDE)]
    cycles += [pfd.Cycle(0, "gap", wide=1)]
    cycles += [pfd.Cycle(-delta, "wide", wide=1) for delta in HELPER_WIDE]
    return cycles


def helper_figures(time, ck, fb, pump, cycles, vdd):
    """Pump current (A) beyond the narrow zone and each zone's edges (s), fb late and fb early."""
    refs = measure.crossings(time, ck, vdd / 2, +1)
    fbs = measure.crossings(time, fb, vdd / 2, +1)
    if len(refs) != len(cycles) or len(fbs) != len(cycles):
        raise BenchError(f"{len(refs)} ck and {len(fbs)} fb edges for {len(cycles)} cycles")
    rows = []
    for cycle, ref, edge in zip(cycles, refs, fbs):
        delta = edge - ref
        begin = ref + delta / 2 - pfd.PERIOD / 2
        rows.append((cycle, delta, measure.charge(time, pump, begin, begin + pfd.PERIOD)))
    found = {}
    for mode in ("narrow", "wide"):
        for sign, side in ((+1, "late"), (-1, "early")):
            chosen = [(delta, amount) for cycle, delta, amount in rows
                      if cycle.part == mode and np.sign(cycle.delta) == sign]
            deltas, charges = zip(*chosen)
            if min(sign * amount for amount in charges) < -pfd.THRESHOLD:
                raise BenchError(f"the {mode} zone's pump acts the wrong way with fb {side}")
            edge = measure.dead_zone_edge(deltas, charges, pfd.THRESHOLD)
            found[f"zone_{mode}_{side}"] = float(edge)
            if mode == "narrow":
                found[f"pump_{'up' if sign > 0 else 'down'}"] = float(measure.pump_slope(deltas, charges, edge,
                                                                                       pfd.FIT_MARGIN))
    found["pump"] = 0.5 * (found["pump_up"] + found["pump_down"])
    return found


def helper(corner):
    """The helper pump's current and its narrow and wide dead zones, from pfd_cp's bench with fb swept
    across each zone's edges (the pfd bench's run without its idle and leakage cycles)."""
    start = len(CPU_SECONDS)
    cycles = helper_schedule()
    folder = corner.dir / "helper"
    ngspice(folder, "helper", pfd.deck(corner, cycles))
    waves = measure.read_wrdata(folder / "waves.txt")
    found = helper_figures(waves["time"], waves["v(ck)"], waves["v(fb)"], waves["i(vvc)"], cycles, corner.vdd)
    found["cpu_s"] = cpu_since(start)
    print(f"fit helper ({corner.name}, schematic): pump {found['pump'] * 1e6:.2f} uA, narrow zone "
          f"{found['zone_narrow_late'] * 1e9:.3f} / {found['zone_narrow_early'] * 1e9:.3f} ns, wide zone "
          f"{found['zone_wide_late'] * 1e9:.3f} / {found['zone_wide_early'] * 1e9:.3f} ns (fb late / early), "
          f"{found['cpu_s']:.0f} CPU-s")
    return found


# ---------------------------------------------------------------- ILFD

def ilfd_deck(corner, carrier, codes, ends, tunes, stop, waves):
    """The ILFD chain of the loop's preset run, with its code and the carrier's tune stepped at ends."""
    lines, _ = ilfd_preset.blocks()
    drives = [logic_source("en", "en", 1, corner.vdd).strip()]
    for bit in range(3):
        drives.append(stepped_source(f"k{bit}", f"k{bit}", [((code >> bit) & 1) * corner.vdd for code in codes],
                                     ends, "1k"))
    tune = tunes[0] if len(set(tunes)) == 1 else None
    if tune is None:
        points = [(0.0, tunes[0])]
        for end, before, after in zip(ends, tunes, tunes[1:]):
            points += [(end, before), (end + ILFD_RAMP, after)]
        source = "vvt vt 0 pwl(" + " ".join(f"{time:.5g} {value:.6f}" for time, value in points) + ")"
    else:
        source = f"vvt vt 0 {tune:.6f}"
    return "\n".join([
        "* kerfclk ILFD for the model's fit",
        corner.includes(),
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        *drives,
        source,
        "nosc vt tp tn excess carrier",
        sampling.carrier_model(carrier),
        ".ic v(excess)=0",
        *lines,
        *ilfd_preset.ADC_LOAD,
        kicks([("gp", 50e-15), ("mp", 10e-18)]).strip(),
    ]) + control(waves, stop, osdi=[sampling.CARRIER])


def ilfd_schedule(codes, first, dwell, slow_code=None, slow_dwell=None):
    """End of each code's step: the first after first, every later one dwell on, or slow_dwell at slow_code."""
    ends, end = [], first
    for index, code in enumerate(codes):
        if index:
            end += slow_dwell if code == slow_code else dwell
        ends.append(end)
    return ends


def locked_phase(time, output, excess, fnom, begin, end, carrier_hz):
    """Phase of the output's rising crossings against half the injection, in output cycles, over [begin, end].

    Fails when it drifts more than ILFD_DRIFT over the window, which a divider out of lock does.
    """
    rising = measure.crossings(time, output, 0.0, +1)
    rising = rising[(rising >= begin) & (rising <= end)]
    if len(rising) < 8:
        raise BenchError(f"{len(rising)} rising output crossings in [{begin * 1e9:.2f}, {end * 1e9:.2f}] ns")
    injected = np.interp(rising, time, excess) + fnom * rising
    phase = np.unwrap(2 * np.pi * (np.arange(len(rising)) - injected / 2)) / (2 * np.pi)
    slope = np.polyfit(rising - rising[0], phase, 1)[0]
    drift = abs(slope) * (end - begin) / (carrier_hz / 2)
    if drift > ILFD_DRIFT:
        raise BenchError(f"the output drifts {drift * 1e12:.2f} ps against half the injection over "
                         f"[{begin * 1e9:.2f}, {end * 1e9:.2f}] ns, so it is not locked there")
    return float(np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi))


def adler_half_range(detune, above, below):
    """Lock half-range at the output from the steady phases with the injection detune above and below
    twice the free-running frequency: sin(psi) = detune / f_L either side, so f_L = detune / sin(half the
    difference). Taking the difference cancels the divider's own phase and any shift of its centre
    under injection to first order."""
    if not detune > 0:
        raise measure.MeasureError(f"the detune must be positive, not {detune!r}")
    if not (np.isfinite(above) and np.isfinite(below)):
        raise measure.MeasureError("the locked phases must be finite")
    half = abs(((above - below) + 0.5) % 1.0 - 0.5) * np.pi
    if not 0 < half < np.pi / 2:
        raise measure.MeasureError(f"the phases {above:.4f} and {below:.4f} cycles differ by no Adler angle")
    return float(detune / np.sin(half))


def ilfd(corner, amplitude=None, common=None):
    """Every code's free-running frequency at the output, and the lock half-range at the output of the
    code nearest 4.0 GHz, from one injected run DETUNE either side of twice its free-running frequency."""
    if not sampling.CARRIER.is_file():
        raise BenchError(f"{sampling.CARRIER} is missing: run make models")
    start = len(CPU_SECONDS)
    if amplitude is None or common is None:
        law = oscillator(corner)
        amplitude, common = law["amp"], law["common"]
    mid = corner.vdd / 2
    carrier = {"coefficients": [0.0, CARRIER_KV, F_TARGET], "vt_lock": mid, "vt_mid": mid, "amp": amplitude,
               "common": common}

    codes = list(ILFD_CODES)
    ends = ilfd_schedule(codes, ILFD_FIRST, ILFD_DWELL, ILFD_SLOW_CODE, ILFD_SLOW_DWELL)
    folder = corner.dir / "ilfd_free"
    ngspice(folder, "ilfd", ilfd_deck(corner, dict(carrier, amp=0.0), codes, ends, [mid] * len(codes), ends[-1],
                                      ["v(dp)", "v(dn)"]))
    waves = measure.read_wrdata(folder / "waves.txt")
    free = []
    for code, end in zip(codes, ends):
        output = waves["v(dp)"] - waves["v(dn)"]
        begin, half = end - ILFD_COUNT, end - ILFD_COUNT / 2
        frequency = measure.frequency(waves["time"], output, begin, end)
        early = measure.frequency(waves["time"], output, begin, half)
        late = measure.frequency(waves["time"], output, half, end)
        if abs(early - late) > SETTLED * frequency:
            raise BenchError(f"ILFD code {code}: free-running frequency not settled "
                             f"({early / 1e9:.4f} then {late / 1e9:.4f} GHz)")
        free.append(frequency)

    code = min(codes, key=lambda index: abs(2 * free[index] - F_TARGET))
    injections = [2 * (free[code] + DETUNE), 2 * (free[code] - DETUNE)]
    tunes = [mid + (injection - F_TARGET) / CARRIER_KV for injection in injections]
    ends = [ILFD_INJECT_FIRST, ILFD_INJECT_FIRST + ILFD_RAMP + ILFD_INJECT_DWELL]
    folder = corner.dir / "ilfd_injected"
    ngspice(folder, "ilfd", ilfd_deck(corner, carrier, [code, code], ends, tunes, ends[-1],
                                      ["v(dp)", "v(dn)", "v(excess)"]))
    waves = measure.read_wrdata(folder / "waves.txt")
    phases = [locked_phase(waves["time"], waves["v(dp)"] - waves["v(dn)"], waves["v(excess)"], F_TARGET,
                           end - ILFD_COUNT, end, injection) for end, injection in zip(ends, injections)]
    half_range = adler_half_range(DETUNE, *phases)
    found = {"free": free, "code": code, "lock_half_range": half_range, "phases": phases, "cpu_s": cpu_since(start)}
    print(f"fit ilfd ({corner.name}, schematic around the carrier at {amplitude:.3f} V): free-running GHz by code "
          + " ".join(f"{frequency / 1e9:.4f}" for frequency in free)
          + f"; code {code} locks {half_range / 1e6:.1f} MHz either side at the output (phases {phases[0]:+.4f} and "
          f"{phases[1]:+.4f} cycles at {DETUNE / 1e6:.0f} MHz above and below), {found['cpu_s']:.0f} CPU-s")
    return found
