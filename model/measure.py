"""Measurements on ngspice transient output."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the lower-case vector names.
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
    if "time" not in names:
        raise MeasureError(f"{path}: header has no 'time' column: {lines[0][1].strip()!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: header repeats a vector name: {lines[0][1].strip()!r}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header only, no data rows")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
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
