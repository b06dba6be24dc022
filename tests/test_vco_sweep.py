"""Known-answer tests for the vco bench's band sweep: the order of its points, their windows and drives."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402
from spice import BenchError  # noqa: E402

NS = 1e-9
TUNES = (0.3, 0.6, 0.9)
STEP = 2.5e-12


def pwl(line):
    """(time, level) pairs of a pwl source line."""
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


def sweep_waves(steps, frequency_of, amplitude_of=lambda index: 0.5, stop=None):
    """Tank, vtail and supply waves that hold each point's own values from the previous point's end."""
    ends = np.array([end for _, end in vco.schedule(steps)])
    time = np.arange(0.0, (stop or ends[-1]) + STEP / 2, STEP)
    index = np.minimum(np.searchsorted(ends, time), len(steps) - 1)
    frequency = np.array([frequency_of(k) for k in range(len(steps))])[index]
    amplitude = np.array([amplitude_of(k) for k in range(len(steps))])[index]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[1:] * STEP)))
    return {
        "time": time,
        "v(tp)": amplitude * np.sin(phase) / 2,
        "v(tn)": -amplitude * np.sin(phase) / 2,
        "v(xvco.vtail)": 0.8 + 0.001 * index,
        "i(vsupply)": -(2e-3 + 1e-6 * index),
        "i(vsupplybias)": -(0.3e-3 + 1e-7 * index),
    }


# point order and windows

def test_sweep_visits_each_band_from_low_to_high():
    steps = vco.sweep(TUNES)
    assert len(steps) == 48
    assert steps[:4] == [(0, 0.3), (0, 0.6), (0, 0.9), (1, 0.3)]
    assert steps[25] == (8, 0.6)
    assert steps[-1] == (15, 0.9)


@pytest.fixture
def timing(monkeypatch):
    """Hold times unlike each other, so that a window taken from the wrong hold shows."""
    monkeypatch.setattr(vco, "START", 12 * NS)
    monkeypatch.setattr(vco, "DWELL", 6 * NS)
    monkeypatch.setattr(vco, "BAND_DWELL", 9 * NS)
    monkeypatch.setattr(vco, "TOP_DWELL", 15 * NS)


def test_windows_of_band_and_tune(timing):
    windows = vco.schedule(vco.sweep(TUNES))
    assert len(windows) == 48
    assert windows[0] == pytest.approx((9 * NS, 12 * NS))
    assert windows[1] == pytest.approx((15 * NS, 18 * NS))
    assert windows[2] == pytest.approx((21 * NS, 24 * NS))
    assert windows[3] == pytest.approx((30 * NS, 33 * NS))
    assert windows[23] == pytest.approx((168 * NS, 171 * NS))
    assert windows[24] == pytest.approx((183 * NS, 186 * NS))
    assert windows[25] == pytest.approx((189 * NS, 192 * NS))
    assert windows[27] == pytest.approx((204 * NS, 207 * NS))
    assert windows[47] == pytest.approx((342 * NS, 345 * NS))


def test_hold_of_each_kind_of_step(timing):
    assert vco.hold((3, 0.9), (3, 0.6)) == pytest.approx(6 * NS)
    assert vco.hold((3, 0.9), (4, 0.3)) == pytest.approx(9 * NS)
    assert vco.hold((7, 0.9), (8, 0.3)) == pytest.approx(15 * NS)
    assert vco.hold((8, 0.9), (9, 0.3)) == pytest.approx(9 * NS)
    assert vco.hold((9, 0.9), (7, 0.3)) == pytest.approx(9 * NS)
    assert vco.hold((2, 0.6), (12, 0.6)) == pytest.approx(15 * NS)


def test_one_band_steps_tune_alone(timing):
    windows = vco.schedule([(8, 0.6), (8, 0.55), (8, 0.65)])
    assert [end for _, end in windows] == pytest.approx([12 * NS, 18 * NS, 24 * NS])
    (window,) = vco.schedule([(8, 0.6)])
    assert window == pytest.approx((9 * NS, 12 * NS))


# drives

def test_band_bits_and_tune_step_at_each_point_end(timing):
    steps = vco.sweep(TUNES)
    ends = [end for _, end in vco.schedule(steps)]
    bits = [pwl(vco.stepped_source(f"b{bit}", f"b{bit}", [((code >> bit) & 1) * 1.2 for code, _ in steps], ends, "1k"))
            for bit in range(4)]
    tune = pwl(vco.stepped_source("tune", "vt", [value for _, value in steps], ends, "100"))

    # band 8 (b3 alone) holds from the end of band 7's high point, 171 ns, over its three points to 198 ns
    for time, expected in ((170 * NS, (1.2, 1.2, 1.2, 0.0)), (172 * NS, (0.0, 0.0, 0.0, 1.2)),
                           (197 * NS, (0.0, 0.0, 0.0, 1.2)), (199 * NS, (1.2, 0.0, 0.0, 1.2))):
        assert tuple(level_at(points, time) for points in bits) == pytest.approx(expected)

    # vt: low through the first window, then mid, high, and low again with band 1
    for time, expected in ((11 * NS, 0.3), (17 * NS, 0.6), (23 * NS, 0.9), (32 * NS, 0.3), (38 * NS, 0.6)):
        assert level_at(tune, time) == pytest.approx(expected)
    assert level_at(tune, 24 * NS + vco.EDGE) == pytest.approx(0.3)


def test_constant_drive_is_one_point():
    assert pwl(vco.stepped_source("b0", "b0", [1.2, 1.2, 1.2], [12 * NS, 18 * NS, 24 * NS], "1k")) == [(0.0, 1.2)]


# measurement of every window

def test_each_point_reads_its_own_window(timing):
    steps = vco.sweep(TUNES)
    frequency_of = lambda k: 8.6e9 - 25e6 * k  # noqa: E731
    figures = vco.measure_points(sweep_waves(steps, frequency_of), steps, "sweep")
    assert [(point["code"], point["tune"]) for point in figures] == steps
    for k, point in enumerate(figures):
        assert point["frequency"] == pytest.approx(frequency_of(k), rel=1e-5)
        assert point["vtail"] == pytest.approx(0.8 + 0.001 * k)
        assert point["current"] == pytest.approx(2e-3 + 1e-6 * k)
        assert point["bias_current"] == pytest.approx(0.3e-3 + 1e-7 * k)
        assert point["amplitude"] == pytest.approx(0.5, rel=5e-3)


def test_a_dead_point_fails_with_its_band_and_tune():
    steps = vco.sweep(TUNES)
    waves = sweep_waves(steps, lambda k: 8e9, amplitude_of=lambda k: 0.0 if k == 19 else 0.5)
    with pytest.raises(BenchError, match=r"band 6, vt = 0\.600 V: 0\.000 V of amplitude"):
        vco.measure_points(waves, steps, "sweep")


def test_a_frequency_moving_inside_its_window_fails():
    steps = vco.sweep(TUNES)
    waves = sweep_waves(steps, lambda k: 8e9)

    # point 30 (band 10 at the low end) moves by 0.5 % halfway through its window
    begin, end = vco.schedule(steps)[30]
    time = waves["time"]
    frequency = np.where((time > (begin + end) / 2) & (time <= end), 8.04e9, 8e9)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[1:] * STEP)))
    waves["v(tp)"], waves["v(tn)"] = 0.25 * np.sin(phase), -0.25 * np.sin(phase)
    with pytest.raises(BenchError, match=r"band 10, vt = 0\.300 V: frequency not settled"):
        vco.measure_points(waves, steps, "sweep")


def test_a_short_transient_fails(timing):
    steps = vco.sweep(TUNES)
    waves = sweep_waves(steps, lambda k: 8e9, stop=230 * NS)
    with pytest.raises(BenchError, match="band 10"):
        vco.measure_points(waves, steps, "sweep")
