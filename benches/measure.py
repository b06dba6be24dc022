"""Measurements on ngspice transient output."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, saved_all=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the lower-case vector names. With saved_all the file
    comes from 'wrdata ... all', which writes the time vector a second time among the others; that
    copy is dropped once it matches the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")

    # ngspice ends every row with a newline, so a missing one means the
    # writer stopped part-way through the last row.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is truncated (no newline at end of file)")

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    names = [name.lower() for name in lines[0][1].split()]
    copies = [index for index, name in enumerate(names) if name == "time"][1:] if saved_all else []
    names = [name for index, name in enumerate(names) if index not in copies]
    if "time" not in names:
        raise MeasureError(f"{path}: header has no 'time' column: {lines[0][1].strip()!r}")
    if len(set(names)) != len(names):
        hint = " (time repeats when wr_singlescale is not set)" if names.count("time") > 1 else ""
        raise MeasureError(f"{path}: header repeats a vector name{hint}: {lines[0][1].strip()!r}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header only, no data rows")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if copies and len(fields) == len(names) + len(copies):
            if any(fields[index] != fields[0] for index in copies):
                raise MeasureError(f"{path}:{number}: a second time column differs from the scale")
            fields = [field for index, field in enumerate(fields) if index not in copies]
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric entry in {line.strip()!r}") from None
    data = np.array(rows)

    if not np.all(np.isfinite(data)):
        number = lines[1 + int(np.argwhere(~np.isfinite(data))[0][0])][0]
        raise MeasureError(f"{path}:{number}: non-finite value")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    steps = np.diff(columns["time"])
    if np.any(steps <= 0):
        number = lines[2 + int(np.argmax(steps <= 0))][0]
        raise MeasureError(f"{path}:{number}: time does not increase")
    return columns


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("a trace needs at least two points")
    return t, v


def crossings(t, v, level=0.0, direction=+1):
    """Times where v crosses level, rising for direction +1 and falling for -1."""
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction!r}")
    t, v = _check_trace(t, v)

    # a point exactly on the level counts as above it
    above = v >= level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def _cycles_in_window(times, t0, t1):
    if not t1 > t0:
        raise MeasureError(f"empty window [{t0}, {t1}]")
    inside = np.flatnonzero((times >= t0) & (times <= t1))
    if len(inside) < 2:
        raise MeasureError(
            f"{len(inside)} crossing(s) in [{t0:.6g}, {t1:.6g}] s, at least 2 are needed")
    first, last = inside[0], inside[-1]

    # partial cycles at each end from the neighbouring crossing interval
    before = times[first] - times[first - 1] if first > 0 else times[first + 1] - times[first]
    after = times[last + 1] - times[last] if last + 1 < len(times) else times[last] - times[last - 1]
    return (last - first) + (times[first] - t0) / before + (t1 - times[last]) / after


def cycles_between(t, v, t0, t1, direction=-1, level=0.0):
    """Fractional number of cycles of v in [t0, t1]."""
    return _cycles_in_window(crossings(t, v, level, direction), t0, t1)


def frequency(t, v, t0, t1, level=0.0, direction=+1):
    """Mean frequency of v from its crossings in [t0, t1]."""
    times = crossings(t, v, level, direction)
    times = times[(times >= t0) & (times <= t1)]
    if len(times) < 2:
        raise MeasureError(
            f"{len(times)} crossing(s) in [{t0:.6g}, {t1:.6g}] s, at least 2 are needed")
    return (len(times) - 1) / (times[-1] - times[0])


def phase_error(t_cross, t_sample, period):
    """Signed time from each sampling instant to the nearest crossing.

    Positive when the crossing comes after the sample (the oscillator is
    late), wrapped into (-period/2, period/2].
    """
    t_cross = np.asarray(t_cross, dtype=float)
    t_sample = np.atleast_1d(np.asarray(t_sample, dtype=float))
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period!r}")
    if t_cross.ndim != 1 or len(t_cross) == 0:
        raise MeasureError("no crossings to compare with")
    if np.any(np.diff(t_cross) <= 0):
        raise MeasureError("crossing times must increase")

    after = np.clip(np.searchsorted(t_cross, t_sample), 0, len(t_cross) - 1)
    before = np.clip(after - 1, 0, len(t_cross) - 1)
    late = t_cross[after] - t_sample
    early = t_cross[before] - t_sample
    nearest = np.where(np.abs(early) < np.abs(late), early, late)

    # a stopped oscillator must not pass for a small error after the wrap
    lost = np.flatnonzero(np.abs(nearest) > period)
    if len(lost):
        raise MeasureError(f"no crossing within a period of the sampling instant at {t_sample[lost[0]]:.6g} s")
    return nearest - period * np.ceil(nearest / period - 0.5)


def _window(t, y, t0, t1):
    t, y = _check_trace(t, y)
    if not t1 > t0:
        raise MeasureError(f"empty window [{t0}, {t1}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(
            f"window [{t0:.6g}, {t1:.6g}] s is outside the trace [{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return times, values


def average_power(t, i_supply, v_supply, t0, t1):
    """Mean power drawn from a supply source over [t0, t1].

    ngspice gives a voltage source's current as the current flowing into
    its + terminal, so a supply that delivers power reads negative. The
    result is positive for power drawn by the circuit.
    """
    t, i_supply = _check_trace(t, i_supply)
    v_supply = np.broadcast_to(np.asarray(v_supply, dtype=float), t.shape)
    times, power = _window(t, -i_supply * v_supply, t0, t1)
    return np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times)) / (t1 - t0)


def ratio(t, v_fast, v_slow, t0, t1, level_fast=0.0, level_slow=0.0):
    """Cycles of v_fast per cycle of v_slow over [t0, t1].

    The count runs between the first and last rising crossings of v_slow in
    the window, so it spans a whole number of slow cycles.
    """
    slow = crossings(t, v_slow, level_slow, +1)
    slow = slow[(slow >= t0) & (slow <= t1)]
    if len(slow) < 2:
        raise MeasureError(
            f"{len(slow)} slow crossing(s) in [{t0:.6g}, {t1:.6g}] s, at least 2 are needed")
    fast = crossings(t, v_fast, level_fast, +1)
    return _cycles_in_window(fast, slow[0], slow[-1]) / (len(slow) - 1)


# loop bench

class SlipError(MeasureError):
    pass


class NoNullError(MeasureError):
    pass


def _series(name, values, minimum):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be a list of numbers, not shape {values.shape}")
    if len(values) < minimum:
        raise MeasureError(f"{name} has {len(values)} value(s), at least {minimum} are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a non-finite value at index {int(np.argmax(~np.isfinite(values)))}")
    return values


def detector_null(phases, currents, falling=True):
    """Null and gain of the pump current against the oscillator's phase in cycles.

    Fits I = offset + a sin(2 pi p) + b cos(2 pi p) and returns the zero crossing
    where the current falls as the phase grows, or rises with falling=False.
    """
    phases = _series("phases", phases, 3)
    currents = _series("currents", currents, 3)
    if phases.shape != currents.shape:
        raise MeasureError(f"{len(phases)} phases but {len(currents)} currents")

    basis = np.column_stack([np.ones_like(phases), np.sin(2 * np.pi * phases), np.cos(2 * np.pi * phases)])
    (offset, sine, cosine), _, rank, _ = np.linalg.lstsq(basis, currents, rcond=None)
    if rank < 3:
        raise MeasureError(f"phases {phases.tolist()} cycles do not fix a sinusoid (too few distinct ones)")
    swing = float(np.hypot(sine, cosine))
    if abs(offset) >= swing:
        raise NoNullError(f"pump offset {offset:.4g} A is not below its swing {swing:.4g} A, so there is no null")

    # I = offset + swing sin(x) with x = 2 pi p + angle, falling where cos(x) < 0
    angle = np.arctan2(cosine, sine)
    rising = np.arcsin(-offset / swing)
    x = np.pi - rising if falling else rising
    null = (x - angle) / (2 * np.pi) % 1.0
    if null >= 1.0:
        null = 0.0
    gain = swing * np.cos(x)
    return {"null": float(null), "gain_a_per_rad": float(gain), "kpd_a_per_rad": float(abs(gain)),
            "offset": float(offset), "swing": swing}


def lock_delay(falling, samples, period, late_at_null, reference_delay):
    """Reference delay that puts the tank's falling crossing at the detector's null.

    The shift from reference_delay is wrapped to the nearest, within half a period.
    """
    falling = _series("falling crossings", falling, 2)
    samples = _series("sampling instants", samples, 1)
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period!r}")
    if not (np.isfinite(late_at_null) and np.isfinite(reference_delay)):
        raise MeasureError(f"late_at_null {late_at_null!r} and reference_delay {reference_delay!r} must be finite")
    inside = samples[(samples > falling[0]) & (samples < falling[-1])]
    if len(inside) == 0:
        raise MeasureError(f"no sampling instant within the falling crossings [{falling[0]:.6g}, {falling[-1]:.6g}] s")

    # Average about the first error, since errors near half a period wrap to either sign and a
    # plain mean of +T/2 and -T/2 would read as zero.
    errors = phase_error(falling, inside, period)
    errors = errors[0] + (errors - errors[0] + period / 2) % period - period / 2
    late = float(np.mean(errors))

    shift = (late - late_at_null + period / 2) % period - period / 2
    return reference_delay + shift


def settling(phases, null, cycles=10):
    """Phase error of a settling run against the detector's null, in cycles.

    phases is the oscillator's unwrapped excess phase at each sampling instant.
    A whole-cycle difference from the null at the end is a slip and raises SlipError.
    """
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    phases = _series("phases", phases, cycles + 1)
    if not np.isfinite(null):
        raise MeasureError(f"null must be finite, not {null!r}")

    errors = phases - null
    start = float(errors[0])
    if start == 0:
        raise MeasureError("the run starts at the null, so there is no error to settle")
    end = errors[-cycles:]
    final = float(np.mean(end))
    slip = round(final)
    if slip != 0:
        raise SlipError(f"the loop settled {final:+.4f} cycle from the null, a slip of {slip:+d} cycle(s)")
    return {"start": start, "worst_pct": float(np.max(np.abs(end))) / abs(start) * 100,
            "final": final, "slip": slip}


def correction(response):
    """Whether a phase-step response corrects the error it starts with.

    The first step must move toward zero, the last value must be under 0.9 of
    the start and no value may exceed 1.2 of it.
    """
    response = _series("response", response, 2)
    start = response[0]
    if start == 0:
        raise MeasureError("the response starts at zero, so there is no step to correct")

    opposes = bool(np.sign(start) * (start - response[1]) > 0)
    ends_lower = bool(abs(response[-1]) < 0.9 * abs(start))
    peak = float(np.max(np.abs(response)))
    bounded = bool(peak <= 1.2 * abs(start))

    failures = []
    if not opposes:
        failures.append(f"first step goes from {start:.4g} to {response[1]:.4g}, away from zero")
    if not ends_lower:
        failures.append(f"ends at {abs(response[-1]) / abs(start):.3f} of the start, not under 0.9")
    if not bounded:
        failures.append(f"peaks at {peak / abs(start):.3f} of the start, above 1.2")
    return {"passed": opposes and ends_lower and bounded, "opposes": opposes, "ends_lower": ends_lower,
            "bounded": bounded, "reason": "; ".join(failures)}


def ck_period(samples, cycles):
    """Mean period of the first cycles + 1 sampling instants."""
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    samples = _series("sampling instants", samples, cycles + 1)[:cycles + 1]
    if np.any(np.diff(samples) <= 0):
        raise MeasureError("sampling instants must increase")
    return float((samples[-1] - samples[0]) / cycles)


# helper detector bench

def charge(t, current, t0, t1):
    """Charge a current carries over [t0, t1], trapezoidal."""
    times, values = _window(t, current, t0, t1)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def quiet_level(t, y, t0, t1, points=401):
    """Median of y on a uniform grid over [t0, t1].

    Short spikes at clock edges drop out, so this reads a leakage current
    that an integral over the same window would bury.
    """
    times, values = _window(t, y, t0, t1)
    grid = np.linspace(t0, t1, points)
    return float(np.median(np.interp(grid, times, values)))


def dead_zone_edge(offsets, charges, threshold):
    """Smallest |offset| from which the pump's charge stays at or above threshold.

    Offsets of one sign, either order. The edge is interpolated between the
    last quiet offset and the next one.
    """
    offsets = _series("offsets", offsets, 2)
    charges = _series("charges", charges, 2)
    if offsets.shape != charges.shape:
        raise MeasureError(f"{len(offsets)} offsets but {len(charges)} charges")
    if not threshold > 0:
        raise MeasureError(f"threshold must be positive, not {threshold!r}")
    order = np.argsort(np.abs(offsets))
    size = np.abs(offsets[order])
    amount = np.abs(charges[order])
    if np.any(np.diff(size) <= 0):
        raise MeasureError("offsets repeat")
    quiet = np.flatnonzero(amount < threshold)
    if len(quiet) == 0:
        raise MeasureError(f"the pump acts at every offset down to {size[0]:.4g}")
    last = quiet[-1]
    if last == len(size) - 1:
        raise MeasureError(f"the pump never acts up to {size[-1]:.4g}")
    d0, d1, q0, q1 = size[last], size[last + 1], amount[last], amount[last + 1]
    return float(d0 + (threshold - q0) * (d1 - d0) / (q1 - q0))


def pump_slope(offsets, charges, edge, margin):
    """Charge per unit offset, fitted on offsets at least margin beyond the edge."""
    offsets = _series("offsets", offsets, 3)
    charges = _series("charges", charges, 3)
    if offsets.shape != charges.shape:
        raise MeasureError(f"{len(offsets)} offsets but {len(charges)} charges")
    size = np.abs(offsets)
    use = size >= edge + margin
    if np.count_nonzero(use) < 3:
        raise MeasureError(f"fewer than three offsets beyond {edge + margin:.4g}")
    slope, _ = np.polyfit(size[use], np.abs(charges[use]), 1)
    return float(slope)


# loop bench: whole-top runs

def lock_window(time, tank, output, ck, threshold, start, cycles, period):
    """Phase errors, harmonic and division over the first cycles after start.

    The window runs from the first falling edge of ck after start to the one cycles later. Errors are
    the tank's falling crossings against those edges, positive when the tank is late, in seconds. The
    harmonic counts the tank's falling crossings over the window per reference cycle, and the division
    the tank's cycles per cycle of output over the same window.
    """
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    samples = crossings(time, ck, threshold, -1)
    samples = samples[samples > start][:cycles + 1]
    if len(samples) < cycles + 1:
        raise MeasureError(f"only {len(samples)} falling edges of ck after {start:.6g} s, {cycles + 1} are needed")
    falling = crossings(time, tank, 0.0, -1)
    errors = phase_error(falling, samples, period)
    tank_cycles = cycles_between(time, tank, samples[0], samples[-1])
    output_cycles = cycles_between(time, output, samples[0], samples[-1])
    return {"samples": samples, "errors": errors, "period": ck_period(samples, cycles),
            "harmonic": tank_cycles / cycles, "division": tank_cycles / output_cycles,
            "drift": float(np.max(np.abs(errors - errors[0])))}


def pump_cycles(time, current, ck, tank, threshold, start, cycles, period):
    """Each whole reference cycle's mean pump current, and the tank's error at the edge that opens it.

    A cycle runs from one falling edge of ck, where the hold starts, to the next. Errors are in
    seconds, positive when the tank's falling crossing comes after the edge.
    """
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    time, current = _check_trace(time, current)
    edges = crossings(time, ck, threshold, -1)
    edges = edges[edges > start][:cycles + 1]
    if len(edges) < cycles + 1:
        raise MeasureError(f"only {len(edges)} falling edges of ck after {start:.6g} s, {cycles + 1} are needed")
    errors = phase_error(crossings(time, tank, 0.0, -1), edges[:-1], period)

    # charge by the trapezoid rule on the solver's own points
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, charge)
    return errors, np.diff(at_edges) / np.diff(edges)


def pump_null(errors, currents, period):
    """Where the mean pump current crosses zero, from cycles on both sides of it.

    A straight line through (error, current) gives the error at the null, in seconds, and the gain in
    A/rad of carrier phase. The current must rise as the tank falls late, which is the loop's sign,
    and the null may lie at most the cycles' own spread beyond them.
    """
    errors = _series("errors", errors, 2)
    currents = _series("currents", currents, 2)
    if errors.shape != currents.shape:
        raise MeasureError(f"{len(errors)} errors but {len(currents)} currents")
    spread = float(np.ptp(errors))
    if not spread > 0:
        raise MeasureError("every cycle sits at the same error, so no slope can be found")
    slope, offset = np.polyfit(errors, currents, 1)
    if not slope > 0:
        raise NoNullError(f"the pump current moves {slope * 1e-12:+.4g} A per ps of late tank, "
                          "not up as the loop needs")
    null = -offset / slope
    if not errors.min() - spread <= null <= errors.max() + spread:
        raise NoNullError(f"the null lies at {null * 1e12:+.3f} ps, beyond the cycles at "
                          f"{errors.min() * 1e12:+.3f} to {errors.max() * 1e12:+.3f} ps")
    return {"null": float(null), "kpd_a_per_rad": float(slope * period / (2 * np.pi)),
            "residual": float(np.max(np.abs(currents - np.polyval([slope, offset], errors))))}


def excess_at(excess, late, late_new, period):
    """The model oscillator's excess phase, in cycles, that puts its tank late_new behind ck's falling edge,
    given the excess that puts it late. A later tank is a smaller excess, and the move is wrapped to the
    nearest, within half a cycle."""
    if not (np.isfinite(excess) and np.isfinite(late) and np.isfinite(late_new)):
        raise MeasureError(f"excess {excess!r}, late {late!r} and late_new {late_new!r} must be finite")
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period!r}")
    return float(excess - (((late_new - late) / period + 0.5) % 1.0 - 0.5))


def lock_harmonic(late, early, harmonic=32):
    """The harmonic from the late and early lock runs' own counts.

    Their half-sum cancels the deliberate step as their half-difference cancels any frequency error.
    Either count rounding to another harmonic is a lock on that harmonic and raises.
    """
    counts = _series("counts", [late, early], 2)
    wrong = [count for count in counts if round(count) != harmonic]
    if wrong:
        raise MeasureError(f"a lock run counts {wrong[0]:.5f} tank cycles a reference cycle, which is harmonic "
                           f"{round(wrong[0])}, not {harmonic}")
    return float(counts.mean())


def trim_step(history, kv):
    """Change of vt that brings the last trim run to the target, from (vt, frequency error) pairs.

    The slope is the secant of the last two runs once they lie more than 1 mV apart, kept within a
    factor of three of the fitted K_v, and the fitted K_v otherwise.
    """
    if not kv > 0:
        raise MeasureError(f"K_v must be positive, not {kv!r}")
    if not history:
        raise MeasureError("the trim has no run to step from")
    slope = kv
    if len(history) >= 2 and abs(history[-1][0] - history[-2][0]) > 1e-3:
        secant = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
        slope = min(max(secant, kv / 3), kv * 3)
    return -history[-1][1] / slope


def ten_cycle_means(phases, null, cycles=10, spacing=10, count=7):
    """Mean error of the last cycles at the end of phases and at each of count - 1 points spacing cycles
    apart before it, oldest first, in cycles of the carrier.

    phases is the excess phase at each sampling instant, as settling() takes it.
    """
    whole = (int, np.integer)
    if not (isinstance(cycles, whole) and isinstance(spacing, whole) and isinstance(count, whole)
            and cycles >= 1 and spacing >= 1 and count >= 1):
        raise MeasureError(f"cycles, spacing and count must be positive whole numbers, not {cycles!r}, "
                           f"{spacing!r} and {count!r}")
    phases = _series("phases", phases, cycles + spacing * (count - 1))
    if not np.isfinite(null):
        raise MeasureError(f"null must be finite, not {null!r}")
    errors = phases - null
    ends = len(errors) - spacing * np.arange(count - 1, -1, -1)
    return np.array([np.mean(errors[end - cycles:end]) for end in ends])


def mean_noise(phases, null, cycles=10):
    """Noise of the mean error of the last cycles: their spread about a straight line, over sqrt(cycles)."""
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 3):
        raise MeasureError(f"cycles must be a whole number of at least 3, not {cycles!r}")
    phases = _series("phases", phases, cycles)
    if not np.isfinite(null):
        raise MeasureError(f"null must be finite, not {null!r}")
    errors = phases[-cycles:] - null
    index = np.arange(cycles)
    residual = errors - np.polyval(np.polyfit(index, errors, 1), index)
    return float(np.sqrt(np.sum(residual ** 2) / (cycles - 2)) / np.sqrt(cycles))


# A move counts only beyond NOISE_MARGIN times the noise of a difference of two means, and a
# projection only while each move is at most SHRINK_LIMIT of the one before.
NOISE_MARGIN = 3.0
SHRINK_LIMIT = 0.9


def settle_projection(means, noise, start, span=1, agree=2, tolerance=0.002):
    """Final value of an exponential approach projected from the mean error at successive checks.

    A move runs over span checks. At each check the moves d1 and d2 into it give q = d2 / d1 and the
    projection mean + d2 q / (1 - q). A projection is valid only while both moves share a sign,
    shrink (0 < q <= SHRINK_LIMIT) and stand above the noise, since for q > 1 the same formula gives
    the value that a growing run leaves. The run has settled when the projections at the last agree
    checks are all valid and lie within tolerance of the start of each other, and the last one is the
    projected final value.
    """
    if not (isinstance(span, (int, np.integer)) and span >= 1 and isinstance(agree, (int, np.integer))
            and agree >= 1):
        raise MeasureError(f"span and agree must be positive whole numbers, not {span!r} and {agree!r}")
    means = _series("means", means, 2 * span + 1)
    if not (np.isfinite(noise) and noise >= 0):
        raise MeasureError(f"noise must be finite and not negative, not {noise!r}")
    if not (np.isfinite(start) and start != 0):
        raise MeasureError(f"start must be finite and not zero, not {start!r}")
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance must lie between 0 and 1, not {tolerance!r}")

    floor = NOISE_MARGIN * noise * np.sqrt(2)
    ratios, projections = [], []
    for check in range(2 * span, len(means)):
        first = means[check - span] - means[check - 2 * span]
        second = means[check] - means[check - span]
        # a zero move gives no ratio
        q = float(second / first) if first != 0 else None
        ratios.append(q)
        valid = q is not None and 0 < q <= SHRINK_LIMIT and abs(second) > floor
        projections.append(float(means[check] + second * q / (1 - q)) if valid else None)

    last = projections[-agree:]
    settled = len(last) == agree and None not in last and max(last) - min(last) <= tolerance * abs(start)
    return {"means": means, "ratios": ratios, "projections": projections, "projected": projections[-1],
            "settled": bool(settled), "floor": float(floor)}


# ILFD bench: output swing and supply pushing

# Over a single cycle a slope is not orthogonal to the harmonics, so tone() fits harmonics up to the
# fifth beside the fundamental to keep them out of it.
HARMONICS = 5

def differential_peak(t, positive, negative, t0, t1):
    """Half the peak-to-peak of positive - negative over [t0, t1]."""
    t, positive = _check_trace(t, positive)
    _, negative = _check_trace(t, negative)
    times, values = _window(t, positive - negative, t0, t1)
    if len(times) < 8:
        raise MeasureError(f"{len(times)} points in [{t0:.6g}, {t1:.6g}] s, too few for a swing")
    return 0.5 * float(values.max() - values.min())


def output_phase(t, differential, injected, t0, t1):
    """Rising crossings of a divide-by-two's output in [t0, t1] and its phase there against half the injection.

    injected is the injection's phase in cycles on the same time base. The phase is in rad, relative to
    the first crossing, and grows when the output runs early.
    """
    t, differential = _check_trace(t, differential)
    _, injected = _check_trace(t, injected)
    rising = crossings(t, differential, 0.0, +1)
    rising = rising[(rising >= t0) & (rising <= t1)]
    if len(rising) < 8:
        raise MeasureError(f"{len(rising)} rising crossings in [{t0:.6g}, {t1:.6g}] s, at least 8 are needed")
    cycles = np.interp(rising, t, injected)
    return rising, 2 * np.pi * (np.arange(len(rising)) - (cycles - cycles[0]) / 2)


def tone(t, values, frequency, t0, t1):
    """Complex amplitude of the component of values at frequency over [t0, t1] (see fit_tone)."""
    return fit_tone(t, values, frequency, t0, t1)["amplitude"]


def fit_tone(t, values, frequency, t0, t1):
    """A tone at frequency fitted over [t0, t1] beside an offset and a slope.

    The slope keeps a phase that still settles or drifts slowly out of the tone. The samples may be
    irregular (crossing times), the window must hold at least one whole cycle, and the samples must
    reach within 1 % of a cycle of its ends. Returns the complex amplitude (the tone is the real part
    of amplitude * exp(j 2 pi f t)), the slope in units of values per second and the largest residual.
    """
    t, values = _check_trace(t, values)
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, not {frequency!r}")
    if not t1 - t0 >= (1 - 1e-6) / frequency:
        raise MeasureError(f"[{t0:.6g}, {t1:.6g}] s is shorter than a cycle of {frequency:.6g} Hz")
    # crossings start and end up to a carrier period inside the window
    reach = 0.01 / frequency
    if t0 < t[0] - reach or t1 > t[-1] + reach:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s is outside the samples [{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"{np.count_nonzero(inside)} samples in [{t0:.6g}, {t1:.6g}] s, at least 8 are needed")
    times, samples = t[inside], values[inside]
    angle = 2 * np.pi * frequency * times
    columns = [np.ones_like(times), (times - times.mean()) / (t1 - t0)]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    basis = np.column_stack(columns)
    fitted, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < len(columns):
        raise MeasureError("the samples do not fix a tone beside an offset and a slope")
    return {"amplitude": complex(fitted[2], -fitted[3]), "slope": float(fitted[1] / (t1 - t0)),
            "residual": float(np.max(np.abs(samples - basis @ fitted)))}


def adler_pushing(phase_rad, ripple_v, modulation, low, high, injected):
    """Free-running frequency shift per volt, as a fraction, that moves a locked divide-by-two's phase as seen.

    low and high are the injection frequencies at the edges of lock. Adler's equation, linearised about
    the lock point, passes a free-running shift to the output phase through a single pole at
    f_L cos(phi), where f_L is the lock's half range at the output and sin(phi) the detuning over f_L.
    A shift of df at the modulation f_m therefore moves the phase by df / |f_L cos(phi) + j f_m|.
    """
    if not (phase_rad >= 0 and ripple_v > 0 and modulation > 0):
        raise MeasureError(f"phase {phase_rad!r} rad, ripple {ripple_v!r} V and modulation {modulation!r} Hz "
                           f"must be positive")
    if not low < injected < high:
        raise MeasureError(f"the injection at {injected:.6g} Hz lies outside the lock range [{low:.6g}, {high:.6g}] Hz")
    half_range = (high - low) / 4
    free = (high + low) / 4
    detuning = (free - injected / 2) / half_range
    pole = half_range * np.sqrt(1 - detuning ** 2)
    return float(phase_rad * np.hypot(pole, modulation) / free / ripple_v)


# loop bench: power in lock

def lock_power(total_w, blocks_w, helper, helper_w):
    """Supply power in lock, with the helper's idle share of total_w replaced by helper_w from its own run in lock.

    blocks_w holds the power of each instance in the same run as total_w. Returns the figure beside its parts.
    """
    if helper not in blocks_w:
        raise MeasureError(f"no power for {helper} among the blocks {', '.join(sorted(blocks_w)) or '(none)'}")
    idle = blocks_w[helper]
    if not all(np.isfinite(value) for value in (total_w, idle, helper_w)):
        raise MeasureError(f"power {total_w!r} W in all, {idle!r} W idle and {helper_w!r} W in lock must be finite")
    if idle > total_w:
        raise MeasureError(f"{helper} draws {idle:.4g} W, more than the {total_w:.4g} W of the run it is part of")
    rest = total_w - idle
    return {"power_w": rest + helper_w, "rest_w": rest, "idle_w": idle, "helper_w": helper_w}
