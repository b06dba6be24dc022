"""Known-answer tests for the ILFD bench's lock decision, trim and edge search."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ilfd  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import BenchError  # noqa: E402

F_INJECTED = 8.0e9
STOP = 24e-9


def trace(output_phase, amplitude=0.15, seed=1):
    """dp, dn and the injection's phase in cycles; output_phase(time) in cycles, amplitude a number or function."""
    # irregular steps as ngspice takes them
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 2.5e-12, int(STOP / 1e-12)))))
    time = time[time <= STOP + 0.1e-9]
    level = amplitude(time) if callable(amplitude) else amplitude
    output = level * np.sin(2 * np.pi * output_phase(time) + 0.3)
    return {"time": time, "v(dp)": 0.52 + output / 2, "v(dn)": 0.52 - output / 2, "v(phase)": F_INJECTED * time}


def waves(output_frequency, amplitude=0.15, seed=1):
    return trace(lambda time: output_frequency * time, amplitude, seed)


def adler(detuning, pull, phase=0.0, step=0.5e-12):
    """Output phase in cycles of an injection-pulled divider, from Adler's equation in rad/s.

    The output's phase against half the injection moves by detuning - pull sin(phase) each second.
    """
    grid = np.arange(0.0, STOP + 1e-9, step)
    excess = np.empty_like(grid)
    for index in range(len(grid)):
        excess[index] = phase
        phase += step * (detuning - pull * np.sin(phase))
    return lambda time: F_INJECTED / 2 * time + np.interp(time, grid, excess) / (2 * np.pi)


# the existing cases

def test_exact_half_is_locked():
    result = ilfd.step_result(waves(F_INJECTED / 2), 0.0, STOP)
    assert result["lock"]
    assert result["drift"] < 0.05e-12
    assert result["frequency"] == pytest.approx(4.0e9, rel=1e-5)
    assert result["swing"] == pytest.approx(0.15, rel=0.02)


def test_quarter_percent_off_is_not_locked():
    # 0.25 % of 4 GHz slips 7.5 ps over a 3 ns window
    result = ilfd.step_result(waves(F_INJECTED / 2 * 1.0025), 0.0, STOP)
    assert not result["lock"]
    assert result["drift"] == pytest.approx(7.5e-12, rel=0.1)


def test_either_sign_of_slip_fails():
    for factor in (0.999, 1.001):
        assert not ilfd.step_result(waves(F_INJECTED / 2 * factor), 0.0, STOP)["lock"]


def test_divide_by_three_is_not_locked():
    result = ilfd.step_result(waves(F_INJECTED / 3), 0.0, STOP)
    assert not result["lock"]
    assert result["frequency"] == pytest.approx(F_INJECTED / 3, rel=1e-4)


def test_small_swing_is_not_locked():
    result = ilfd.step_result(waves(F_INJECTED / 2, amplitude=0.05), 0.0, STOP)
    assert not result["lock"]


def test_window_outside_the_trace_fails():
    with pytest.raises(MeasureError):
        ilfd.step_result(waves(F_INJECTED / 2), 0.0, 2 * STOP)


# the dwell and the slow cases

def test_step_shorter_than_the_dwell_fails():
    with pytest.raises(MeasureError):
        ilfd.step_result(waves(F_INJECTED / 2), STOP - 19e-9, STOP)


def test_missing_phase_fails():
    broken = waves(F_INJECTED / 2)
    del broken["v(phase)"]
    with pytest.raises(MeasureError):
        ilfd.step_result(broken, 0.0, STOP)


def test_slow_beat_is_not_locked():
    # 670 ppm slips about 2 ps in each 3 ns window, four times the limit
    for sign in (-1, +1):
        result = ilfd.step_result(waves(F_INJECTED / 2 * (1 + sign * 670e-6)), 0.0, STOP)
        assert not result["lock"]
        assert result["drift"] == pytest.approx(2.0e-12, rel=0.05)


def test_beat_under_the_limit_is_locked():
    # 100 ppm drifts 0.3 ps a window
    for sign in (-1, +1):
        result = ilfd.step_result(waves(F_INJECTED / 2 * (1 + sign * 100e-6)), 0.0, STOP)
        assert result["lock"]
        assert result["drift"] == pytest.approx(0.3e-12, rel=0.05)


def test_pulling_near_the_edge_is_not_locked():
    # 2 % past the edge the phase lingers and then slips, and no end point may read as a lock
    pull = 2 * np.pi * 100e6
    for sign in (-1, +1):
        for phase in np.linspace(0.0, 2 * np.pi, 7, endpoint=False):
            pulled = trace(adler(sign * 1.02 * pull, pull, phase))
            assert not ilfd.step_result(pulled, 0.0, STOP)["lock"]


def test_pulled_inside_the_edge_is_locked():
    # 20 % inside the edge the phase settles near 53 degrees and stays
    pull = 2 * np.pi * 100e6
    for sign in (-1, +1):
        result = ilfd.step_result(trace(adler(sign * 0.8 * pull, pull)), 0.0, STOP)
        assert result["lock"]
        assert result["drift"] < 0.05e-12


def test_collapsing_swing_is_not_locked():
    # phase held, but the swing falls 3.3 %/ns as a dying core does, still above 0.1 V at the end
    collapsing = waves(F_INJECTED / 2, amplitude=lambda time: 0.6 * np.exp(-time / 30e-9))
    result = ilfd.step_result(collapsing, 0.0, STOP)
    assert not result["lock"]
    assert result["swing"] > ilfd.SWING_MIN
    assert result["swing_change"] == pytest.approx(np.exp(-0.1) - 1, abs=0.01)


def test_growing_swing_is_locked():
    growing = waves(F_INJECTED / 2, amplitude=lambda time: 0.6 * np.exp((time - STOP) / 30e-9))
    result = ilfd.step_result(growing, 0.0, STOP)
    assert result["lock"]
    assert result["swing_change"] == pytest.approx(np.exp(0.1) - 1, abs=0.01)


# trim by the logic's rule

def test_trim_takes_the_midpoint_of_the_run():
    assert ilfd.trim_code({code: code in (3, 4, 5) for code in range(8)}) == 4
    assert ilfd.trim_code({code: code in (1, 2, 3) for code in range(8)}) == 2
    # an even run has two middles and the lower code is taken
    assert ilfd.trim_code({code: code in (2, 3, 4, 5) for code in range(8)}) == 3
    assert ilfd.trim_code({code: code == 6 for code in range(8)}) == 6


def test_trim_without_a_run_fails():
    with pytest.raises(BenchError):
        ilfd.trim_code({code: code in (2, 3, 5) for code in range(8)})
    with pytest.raises(BenchError):
        ilfd.trim_code({code: False for code in range(8)})


# edge search

def search_with_edge(edge):
    tried = []

    def probe(fraction):
        tried.append(fraction)
        return {"lock": fraction <= edge}
    return ilfd.search(probe, "below"), tried


def test_search_brackets_the_edge():
    (locked, failed), tried = search_with_edge(0.028)
    assert (locked, failed) == pytest.approx((0.025, 0.03))
    assert tried == pytest.approx([0.02, 0.04, 0.03, 0.025])


def test_search_near_the_centre():
    (locked, failed), _ = search_with_edge(0.001)
    assert (locked, failed) == pytest.approx((0.0, 0.005))
    (locked, failed), tried = search_with_edge(0.06)
    assert (locked, failed) == pytest.approx((0.06, 0.065))
    assert tried == pytest.approx([0.02, 0.04, 0.06, 0.08, 0.07, 0.065])


def test_sweep_that_never_fails_is_an_error():
    with pytest.raises(BenchError, match=r"8\.00 % below"):
        search_with_edge(1.0)


def test_read_means_needs_every_value(tmp_path):
    log = tmp_path / "ilfd.log"
    log.write_text("warm0               =  4.500000e-01 from=  2.0e-08 to=  2.2e-08\n"
                   "warm1               =  -1.25e-03 from=  2.0e-08 to=  2.2e-08\n")
    assert ilfd.read_means(log, 2) == pytest.approx([0.45, -1.25e-3])
    with pytest.raises(BenchError):
        ilfd.read_means(log, 3)
    log.write_text("warm0 = failed\n")
    with pytest.raises(BenchError):
        ilfd.read_means(log, 1)
