"""Known-answer tests for benches/measure.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (MeasureError, average_power, crossings, cycles_between,  # noqa: E402
                     frequency, phase_error, ratio, read_wrdata)

F_REF = 250e6
F_VCO = 32 * F_REF
T_REF = 1 / F_REF
T_VCO = 1 / F_VCO


def irregular_time(t_end, step_min, step_max, seed=1):
    # ngspice's time step wanders, so the tests never sample on a regular grid
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(2 * t_end / step_min))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


def clock(t, f, low=0.0, high=1.2, delay=0.0):
    # CMOS-like square wave with finite edges
    return low + (high - low) * 0.5 * (1 + np.tanh(8 * np.sin(2 * np.pi * f * (t - delay))))


def write_wrdata(path, names, columns, last_newline=True):
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    text = "\n".join(lines) + ("\n" if last_newline else "")
    Path(path).write_text(text)


# frequency and cycle counts

def test_frequency_of_irregularly_sampled_sine():
    t = irregular_time(100e-9, 1e-12, 4e-12)
    v = 0.4 * np.sin(2 * np.pi * F_VCO * t + 0.3)
    measured = frequency(t, v, 10e-9, 90e-9)
    assert abs(measured / F_VCO - 1) < 1e-6


def test_frequency_with_level_on_cmos_clock():
    t = irregular_time(200e-9, 5e-12, 30e-12)
    v = clock(t, F_REF)
    assert abs(frequency(t, v, 0, 200e-9, level=0.6) / F_REF - 1) < 1e-6
    assert abs(frequency(t, v, 0, 200e-9, level=0.6, direction=-1) / F_REF - 1) < 1e-6


def test_crossing_directions():
    t = irregular_time(2e-9, 1e-12, 3e-12)
    v = np.sin(2 * np.pi * F_VCO * t)
    rising = crossings(t, v, direction=+1)
    falling = crossings(t, v, direction=-1)
    assert np.allclose(rising[:5], np.arange(1, 6) * T_VCO, atol=5e-15)
    assert np.allclose(falling[:5], (np.arange(5) + 0.5) * T_VCO, atol=5e-15)


def test_crossing_level():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert crossings(t, v, level=0.25, direction=+1) == pytest.approx([0.25])
    assert crossings(t, v, level=0.25, direction=-1) == pytest.approx([1.75])


def test_crossing_direction_must_be_a_sign():
    with pytest.raises(MeasureError, match="direction"):
        crossings([0, 1], [0, 1], direction=0)


def test_cycles_between_resolves_fraction():
    f = 32.0016 * F_REF
    t = irregular_time(20e-9, 1e-12, 4e-12)
    v = 0.4 * np.sin(2 * np.pi * f * t + 1.0)
    for start in (4e-9, 8e-9, 12.3e-9):
        cycles = cycles_between(t, v, start, start + T_REF)
        assert cycles == pytest.approx(32.0016, abs=1e-4)


def test_cycles_between_counts_whole_window():
    t = irregular_time(100e-9, 1e-12, 4e-12)
    v = np.sin(2 * np.pi * F_VCO * t)
    assert cycles_between(t, v, 10e-9, 90e-9) == pytest.approx(640.0, abs=1e-4)
    assert cycles_between(t, v, 10e-9, 90e-9, direction=+1) == pytest.approx(640.0, abs=1e-4)


def test_cycles_between_needs_two_crossings():
    t = irregular_time(2e-9, 1e-12, 3e-12)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError, match="at least 2"):
        cycles_between(t, v, 0.1e-9, 0.9e-9)


# harmonic and division ratios

@pytest.mark.parametrize("harmonic", [31, 32, 33])
def test_ratio_tells_harmonics_apart(harmonic):
    t = irregular_time(60e-9, 1e-12, 4e-12)
    fast = 0.4 * np.sin(2 * np.pi * harmonic * F_REF * t + 0.7)
    slow = clock(t, F_REF, delay=0.3e-9)
    measured = ratio(t, fast, slow, 5e-9, 55e-9, level_slow=0.6)
    assert measured == pytest.approx(harmonic, abs=1e-4)


@pytest.mark.parametrize("division", [2, 3])
def test_ratio_tells_division_apart(division):
    t = irregular_time(20e-9, 1e-12, 4e-12)
    fast = 0.4 * np.sin(2 * np.pi * F_VCO * t)
    slow = 0.3 * np.sin(2 * np.pi * F_VCO / division * t + 0.2)
    measured = ratio(t, fast, slow, 2e-9, 18e-9)
    assert measured == pytest.approx(division, abs=1e-4)


def test_ratio_needs_slow_cycles():
    t = irregular_time(2e-9, 1e-12, 4e-12)
    fast = np.sin(2 * np.pi * F_VCO * t)
    slow = clock(t, F_REF)
    with pytest.raises(MeasureError, match="slow crossing"):
        ratio(t, fast, slow, 0.5e-9, 1.9e-9, level_slow=0.6)


# phase error at sampling instants

def test_phase_error_of_late_oscillator_ramp():
    # An oscillator 2 ppm slow falls behind the sampling instants by 8 fs per reference cycle.
    share = 2e-6
    t = irregular_time(100 * T_REF, 0.5e-12, 1.5e-12)
    v = -0.4 * np.sin(2 * np.pi * F_VCO * (1 - share) * t)
    samples = np.arange(1, 100) * T_REF
    error = phase_error(crossings(t, v, direction=-1), samples, T_VCO)
    expected = samples * share / (1 - share)
    assert np.all(error > 0)
    assert np.allclose(error, expected, atol=2e-15)
    slope = np.polyfit(samples, error, 1)[0]
    assert slope == pytest.approx(share, rel=0.01)


def test_phase_error_of_early_oscillator_is_negative():
    t = irregular_time(40 * T_REF, 1e-12, 4e-12)
    v = -0.4 * np.sin(2 * np.pi * F_VCO * t + 2 * np.pi * 0.1)
    samples = np.arange(1, 40) * T_REF
    error = phase_error(crossings(t, v, direction=-1), samples, T_VCO)
    assert np.allclose(error, -0.1 * T_VCO, atol=5e-15)


@pytest.mark.parametrize("before, after, expected", [
    (3e-12, 5e-12, -3e-12),
    (5e-12, 3e-12, 3e-12),
])
def test_phase_error_picks_nearest_crossing(before, after, expected):
    sample = 100e-12
    crossing_times = [sample - before, sample + after]
    assert phase_error(crossing_times, [sample], 1e-9)[0] == pytest.approx(expected, abs=1e-18)


def test_phase_error_wraps_into_half_open_interval():
    # binary fractions, so the half-period cases land exactly on the boundary
    period = 0.25
    sample = 1.0
    assert phase_error([sample + period / 2], [sample], period)[0] == pytest.approx(period / 2)
    assert phase_error([sample - period / 2], [sample], period)[0] == pytest.approx(period / 2)
    assert phase_error([sample + 0.6 * period], [sample], period)[0] == pytest.approx(-0.4 * period)
    assert phase_error([sample - 0.6 * period], [sample], period)[0] == pytest.approx(0.4 * period)


def test_phase_error_of_stopped_oscillator_fails():
    t = irregular_time(20 * T_REF, 1e-12, 4e-12)
    v = np.where(t < 10 * T_REF, -np.sin(2 * np.pi * F_VCO * t), 0.3)
    samples = np.arange(1, 20) * T_REF
    with pytest.raises(MeasureError, match="no crossing within a period"):
        phase_error(crossings(t, v, direction=-1), samples, T_VCO)


def test_phase_error_needs_crossings():
    with pytest.raises(MeasureError, match="no crossings"):
        phase_error([], [1e-9], 125e-12)


# supply power

def test_average_power_sign_and_value():
    t = irregular_time(20e-9, 5e-12, 20e-12)
    drawn = 2e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)
    # the source current reads negative while the source delivers power
    power = average_power(t, -drawn, 1.2, 2e-9, 18e-9)
    assert power == pytest.approx(2.4e-3, rel=1e-5)
    assert average_power(t, drawn, 1.2, 2e-9, 18e-9) == pytest.approx(-2.4e-3, rel=1e-5)


def test_average_power_window_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = -np.array([0.0, 1.0, 1.0, 0.0])
    # power is 0.5 at t = 0.5 and 1 from t = 1 to 2, so the mean over [0.5, 2] is 11/12
    assert average_power(t, current, 1.0, 0.5, 2.0) == pytest.approx(11 / 12)
    voltage = np.array([1.0, 1.0, 2.0, 2.0])
    assert average_power(t, current, voltage, 1.0, 2.0) == pytest.approx(1.5)


def test_average_power_window_outside_trace():
    with pytest.raises(MeasureError, match="outside"):
        average_power([0, 1e-9], [-1e-3, -1e-3], 1.2, 0, 2e-9)


# wrdata files

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "out.txt"
    t = irregular_time(1e-9, 1e-12, 4e-12)
    write_wrdata(path, ["time", "v(Phase)", "i(vdd)"], [t, np.sin(t * 1e9), -1e-3 + 0 * t])
    data = read_wrdata(path)
    assert sorted(data) == ["i(vdd)", "time", "v(phase)"]
    assert np.allclose(data["time"], t, rtol=1e-8, atol=0)
    assert np.allclose(data["v(phase)"], np.sin(t * 1e9), rtol=1e-7, atol=1e-12)
    assert np.all(data["i(vdd)"] == -1e-3)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(path)


def test_read_wrdata_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(a)\n")
    with pytest.raises(MeasureError, match="no data rows"):
        read_wrdata(path)


def test_read_wrdata_garbled_header(tmp_path):
    path = tmp_path / "garbled.txt"
    write_wrdata(path, ["tme", "v(a)"], [[0.0, 1e-12], [0.1, 0.2]])
    with pytest.raises(MeasureError, match="no 'time' column"):
        read_wrdata(path)


def test_read_wrdata_truncated_last_row(tmp_path):
    path = tmp_path / "truncated.txt"
    write_wrdata(path, ["time", "v(a)", "v(b)"], [[0.0, 1e-12, 2e-12], [0.1, 0.2, 0.3], [1, 2, 3]])
    text = path.read_text()
    # cut inside the last number, where the row still has all its fields
    path.write_text(text[:text.rstrip().rfind("e")])
    with pytest.raises(MeasureError, match="truncated"):
        read_wrdata(path)


def test_read_wrdata_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3\n 2e-12 4 5\n")
    with pytest.raises(MeasureError, match=r":3: 2 fields where the header names 3"):
        read_wrdata(path)


def test_read_wrdata_non_numeric_entry(tmp_path):
    path = tmp_path / "text.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 abc\n")
    with pytest.raises(MeasureError, match=r":3: non-numeric entry"):
        read_wrdata(path)


def test_read_wrdata_non_finite_entry(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 nan\n")
    with pytest.raises(MeasureError, match=r":3: non-finite"):
        read_wrdata(path)


@pytest.mark.parametrize("times", [[0.0, 2e-12, 1e-12], [0.0, 1e-12, 1e-12]])
def test_read_wrdata_time_must_increase(tmp_path, times):
    path = tmp_path / "time.txt"
    write_wrdata(path, ["time", "v(a)"], [times, [1.0, 2.0, 3.0]])
    with pytest.raises(MeasureError, match=r":4: time does not increase"):
        read_wrdata(path)


def test_read_wrdata_repeated_vector_name(tmp_path):
    path = tmp_path / "repeated.txt"
    write_wrdata(path, ["time", "v(a)", "V(A)"], [[0.0, 1e-12], [0.1, 0.2], [0.3, 0.4]])
    with pytest.raises(MeasureError, match=r"repeats a vector name: "):
        read_wrdata(path)


def test_read_wrdata_refuses_one_scale_per_vector(tmp_path):
    # without wr_singlescale, 'wrdata ... all' writes the time column again before every vector
    path = tmp_path / "all.txt"
    write_wrdata(path, ["time", "v(a)", "time", "i(vdd)"], [[0.0, 1e-12], [0.1, 0.2], [0.0, 1e-12], [-1e-3, -1e-3]])
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(path)
