"""Known-answer tests for the lock runs' arithmetic: window, harmonic, division, errors, power, trim, stop rule."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spice  # noqa: E402
from measure import (MeasureError, average_power, crossings, lock_delay, lock_window, settle_projection,  # noqa: E402
                     ten_cycle_means, trim_step)

F_REF = 250e6
T_REF = 1 / F_REF
T_VCO = T_REF / 32
VDD = 1.2
START = 4.1e-9
CYCLES = 10


def run(harmonic=32.0, division=2, late=0.0, stop=50e-9, step=1e-12, seed=3, ramp=0.0):
    """A tank at harmonic times the reference, its output divided by division, and ck falling at
    (m + 1/2) T_REF. The tank's falling crossings come late seconds after the edges, plus ramp
    seconds per second of run."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(np.concatenate(([0.0], rng.uniform(0.6 * step, 1.4 * step, int(stop / step)))))
    frequency = harmonic * F_REF
    shift = late + ramp * time
    tank = np.sin(2 * np.pi * frequency * (time - shift) + np.pi)
    output = np.sin(np.pi * frequency * (time - shift) / division * 2 + 0.3)
    ck = VDD / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * F_REF * time)))
    return time, tank, output, ck


def window(*waves, cycles=CYCLES, start=START):
    return lock_window(*waves, VDD / 2, start, cycles, T_VCO)


@pytest.mark.parametrize("harmonic", [31, 32, 33])
def test_harmonic_counts_the_tank_per_reference_cycle(harmonic):
    result = window(*run(harmonic=harmonic))
    assert result["harmonic"] == pytest.approx(harmonic, abs=2e-5)
    assert result["division"] == pytest.approx(2.0, abs=2e-6)


def test_harmonic_resolves_the_limit_band():
    # 31.995 is the row's lower edge: 0.05 cycles short over the window
    assert window(*run(harmonic=31.995))["harmonic"] == pytest.approx(31.995, abs=2e-5)
    assert window(*run(harmonic=32.004))["harmonic"] == pytest.approx(32.004, abs=2e-5)


@pytest.mark.parametrize("division", [2, 3])
def test_division_of_the_output(division):
    result = window(*run(division=division))
    assert result["division"] == pytest.approx(division, abs=2e-5)
    assert result["harmonic"] == pytest.approx(32.0, abs=2e-5)


@pytest.mark.parametrize("late", [10e-12, -10e-12, 40e-12])
def test_errors_are_positive_when_the_tank_is_late(late):
    result = window(*run(late=late))
    assert np.allclose(result["errors"], late, atol=0.05e-12)
    assert result["drift"] < 0.05e-12


def test_window_starts_at_the_first_edge_after_start():
    result = window(*run())
    assert len(result["samples"]) == CYCLES + 1
    assert result["samples"][0] == pytest.approx(1.5 * T_REF, abs=1e-12)
    assert result["period"] == pytest.approx(T_REF, abs=1e-15)


def test_a_later_start_shifts_the_window_not_the_count():
    early = window(*run(stop=70e-9), start=START)
    later = window(*run(stop=70e-9), start=START + 2 * T_REF)
    assert later["samples"][0] == pytest.approx(early["samples"][2], abs=1e-15)
    assert later["harmonic"] == pytest.approx(early["harmonic"], abs=1e-6)


def test_tank_phase_shift_leaves_the_counts():
    for late in (0.0, 0.3 * T_VCO, 0.49 * T_VCO):
        result = window(*run(late=late))
        assert result["harmonic"] == pytest.approx(32.0, abs=2e-5)
        assert result["division"] == pytest.approx(2.0, abs=2e-5)


@pytest.mark.parametrize("ramp", [2.5e-5, -2.5e-5])
def test_drift_of_a_slow_tank(ramp):
    # the crossings move by ramp T_REF a cycle, 1 ps over the window, and the tank loses or gains that
    result = window(*run(ramp=ramp))
    steps = np.diff(result["errors"])
    assert np.allclose(steps, ramp * T_REF, atol=0.02e-12)
    assert result["drift"] == pytest.approx(abs(ramp) * CYCLES * T_REF, rel=0.02)
    assert result["harmonic"] == pytest.approx(32 * (1 - ramp), abs=2e-5)


def test_drift_is_the_largest_excursion_from_the_first_error():
    time, tank, output, ck = run()
    # the tank moves 2 ps late over the window's middle and comes back
    def bump(t):
        return 2e-12 * np.exp(-((t - 26e-9) / 6e-9) ** 2)

    tank = np.sin(2 * np.pi * 32 * F_REF * (time - bump(time)) + np.pi)
    result = window(time, tank, output, ck)
    samples = result["samples"]
    assert result["drift"] == pytest.approx(np.max(bump(samples)) - bump(samples[0]), abs=0.03e-12)
    assert result["errors"][-1] - result["errors"][0] < 0.5 * result["drift"]


def test_window_bad_input_fails():
    time, tank, output, ck = run(stop=30e-9)
    with pytest.raises(MeasureError, match="falling edges of ck"):
        window(time, tank, output, ck)
    time, tank, output, ck = run()
    with pytest.raises(MeasureError, match="cycles"):
        window(time, tank, output, ck, cycles=0)
    with pytest.raises(MeasureError, match="crossing"):
        window(time, np.full_like(time, 0.3), output, ck)
    with pytest.raises(MeasureError, match="crossing"):
        window(time, tank, np.zeros_like(time) + 0.1, ck)
    with pytest.raises(MeasureError, match="shape"):
        window(time, tank[:-3], output, ck)


# power over the window

def test_power_counts_only_the_window():
    time, tank, output, ck = run()
    result = window(time, tank, output, ck)
    first, last = result["samples"][0], result["samples"][-1]
    # 20 mA outside the window and 25 mA inside it
    current = -np.where((time >= first) & (time <= last), 25e-3, 20e-3)
    assert average_power(time, current, VDD, first, last) == pytest.approx(30e-3, rel=1e-3)


# centre

def test_centre_moves_the_reference_by_the_error_less_the_null():
    time, tank, output, ck = run(late=12e-12)
    falling = crossings(time, tank, 0.0, -1)
    samples = crossings(time, ck, VDD / 2, -1)
    # late 12 ps against a null at 5 ps late: the reference must come 7 ps later
    assert lock_delay(falling, samples, T_VCO, 5e-12, 1e-9) == pytest.approx(1e-9 + 7e-12, abs=0.05e-12)
    assert lock_delay(falling, samples, T_VCO, 20e-12, 1e-9) == pytest.approx(1e-9 - 8e-12, abs=0.05e-12)


# trim

KV = 500e6


@pytest.mark.parametrize("error", [2e6, -3e6])
def test_trim_first_step_uses_kv(error):
    assert trim_step([(0.6, error)], KV) == pytest.approx(-error / KV, rel=1e-12)


def test_trim_takes_the_secant_once_two_runs_differ():
    # the real slope is 300 MHz/V, so the secant lands on the target
    history = [(0.60, 3e6), (0.61, 0.0 + 3e6 + 300e6 * 0.01)]
    step = trim_step(history, KV)
    assert 0.61 + step == pytest.approx(0.60 - 3e6 / 300e6, rel=1e-9)


def test_trim_secant_is_kept_within_three_times_kv():
    assert trim_step([(0.60, 1e6), (0.61, 1e6 + 10e9 * 0.01)], KV) == pytest.approx(-(1e6 + 1e8) / (3 * KV))
    assert trim_step([(0.60, 1e6), (0.61, 1e6 + 1e6 * 0.01)], KV) == pytest.approx(-(1e6 + 1e4) / (KV / 3))


def test_trim_ignores_runs_closer_than_a_millivolt():
    assert trim_step([(0.6, 2e6), (0.6005, 1e6)], KV) == pytest.approx(-1e6 / KV)


def test_trim_bad_input_fails():
    with pytest.raises(MeasureError, match="no run"):
        trim_step([], KV)
    with pytest.raises(MeasureError, match="K_v"):
        trim_step([(0.6, 1e6)], -KV)


# stop rule of the settling run

NULL = 0.37


def test_stop_rule_of_a_creep():
    # 0.001 cycle a cycle: the ten-cycle mean moves 0.02 cycle over 20 cycles, and never shrinks
    phases = NULL + 0.01 + 0.001 * np.arange(80)
    means = ten_cycle_means(phases, NULL)
    assert np.diff(means[::2]) == pytest.approx([0.02] * 3, rel=1e-9)
    assert np.diff(ten_cycle_means(NULL - 0.001 * np.arange(80), NULL)[::2]) == pytest.approx([-0.02] * 3, rel=1e-9)
    assert not settle_projection(means, 0.0, 0.25, span=2, agree=3)["settled"]


def test_stop_rule_of_a_settled_loop_with_ripple():
    phases = NULL + 0.003 + 0.01 * (-1.0) ** np.arange(80)
    means = ten_cycle_means(phases, NULL)
    assert means == pytest.approx([0.003] * 7, abs=1e-15)
    assert settle_projection(means, 0.0, 0.25, span=2, agree=3)["projections"] == [None] * 3


def test_stop_rule_follows_span_and_cycles():
    phases = NULL + 0.001 * np.arange(50)
    assert np.diff(ten_cycle_means(phases, NULL, cycles=5, spacing=30, count=2)) == pytest.approx([0.03], rel=1e-9)


@pytest.mark.parametrize("phases, cycles, spacing, message", [
    (NULL + np.arange(69) * 1e-3, 10, 10, "at least 70"),
    (np.concatenate((np.full(69, NULL), [np.nan])), 10, 10, "non-finite"),
    (NULL + np.arange(80) * 1e-3, 0, 10, "whole numbers"),
    (NULL + np.arange(80) * 1e-3, 10, 2.5, "whole numbers"),
])
def test_stop_rule_bad_input_fails(phases, cycles, spacing, message):
    with pytest.raises(MeasureError, match=message):
        ten_cycle_means(phases, NULL, cycles, spacing)


# runner that pauses

RC = "* rc\nv1 a 0 pulse(0 1 0 1n 1n 10n 20n)\nr1 a b 1k\nc1 b 0 1p\n"


@pytest.mark.ngspice
def test_paused_run_stops_where_told(tmp_path):
    seen = []

    def done(folder):
        seen.append(len((folder / "waves.txt").read_text().splitlines()))
        return len(seen) == 2

    ended = spice.ngspice_until(tmp_path, "rc", RC, ["v(b)"], 40e-9, [10e-9, 20e-9, 30e-9], done, step=0.1e-9)
    assert ended == 20e-9
    assert seen[1] > seen[0]
    times = np.loadtxt(tmp_path / "waves.txt", skiprows=1)[:, 0]
    assert 20e-9 <= times[-1] < 21e-9
    assert re.search(r"^CPU time of this run \(s\): \d+\.\d$", (tmp_path / "rc.log").read_text(), re.MULTILINE)


@pytest.mark.ngspice
def test_paused_run_runs_to_its_end_when_never_done(tmp_path):
    ended = spice.ngspice_until(tmp_path, "rc", RC, ["v(b)"], 40e-9, [10e-9, 20e-9], lambda folder: False,
                                step=0.1e-9)
    assert ended == 40e-9
    times = np.loadtxt(tmp_path / "waves.txt", skiprows=1)[:, 0]
    assert times[-1] == pytest.approx(40e-9, rel=1e-6)


@pytest.mark.ngspice
def test_paused_run_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.ngspice_until(tmp_path, "broken", RC + "xmissing b 0 nosuchcell\n", ["v(b)"], 40e-9, [10e-9],
                            lambda folder: False, step=0.1e-9)
