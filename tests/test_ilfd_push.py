"""Known-answer tests for the ILFD bench's output swing and supply pushing."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ilfd  # noqa: E402
from measure import MeasureError, adler_pushing, differential_peak, output_phase, tone  # noqa: E402

F_INJECTED = 8.0e9
F_RIPPLE = 20e6
LEAD = 10e-9
STOP = LEAD + 1 / F_RIPPLE


def irregular_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 2.5e-12, int(stop / 1e-12)))))
    return time[time <= stop + 0.1e-9]


def locked_output(excess, seed=1):
    """Time, a differential output at half the injection advanced by excess(time) rad, and the injection's phase."""
    time = irregular_time(STOP, seed)
    output = 0.15 * np.sin(2 * np.pi * F_INJECTED / 2 * time + excess(time) + 0.4)
    return time, output, F_INJECTED * time


def adler(free, half_range, shift, step=0.5e-12):
    """Output phase of a divide-by-two locked at 8.0 GHz, from Adler's equation, free-running at free + shift(t).

    The run starts at the lock point, so there is nothing to settle.
    """
    grid = np.arange(0.0, STOP + 1e-9, step)
    detuning = (free - F_INJECTED / 2) / half_range
    phase = np.arcsin(detuning)
    excess = np.empty_like(grid)
    for index, moment in enumerate(grid):
        excess[index] = phase
        phase += step * 2 * np.pi * (free + shift(moment) - F_INJECTED / 2 - half_range * np.sin(phase))
    return lambda time: np.interp(time, grid, excess)


# differential swing

def test_swing_is_the_differential_peak():
    time = irregular_time(6e-9)
    positive = 0.9 + 0.08 * np.sin(2 * np.pi * 4e9 * time)
    negative = 0.9 - 0.04 * np.sin(2 * np.pi * 4e9 * time)
    assert differential_peak(time, positive, negative, 3e-9, 6e-9) == pytest.approx(0.12, rel=0.01)
    assert differential_peak(time, negative, positive, 3e-9, 6e-9) == pytest.approx(0.12, rel=0.01)


def test_swing_ignores_the_common_mode():
    time = irregular_time(6e-9)
    common = 0.2 * np.sin(2 * np.pi * 8e9 * time)
    wave = 0.05 * np.sin(2 * np.pi * 4e9 * time)
    assert differential_peak(time, 0.8 + common + wave, 0.8 + common - wave, 3e-9, 6e-9) == pytest.approx(0.1, rel=0.01)


def test_swing_outside_the_trace_or_of_unequal_traces_fails():
    time = irregular_time(6e-9)
    wave = np.sin(time)
    with pytest.raises(MeasureError, match="outside"):
        differential_peak(time, wave, -wave, 4e-9, 7e-9)
    with pytest.raises(MeasureError, match="shape"):
        differential_peak(time, wave, -wave[:-1], 3e-9, 6e-9)


def test_swings_need_every_wave():
    time = irregular_time(6e-9)
    waves = {"time": time, "v(outp)": np.sin(time), "v(outn)": -np.sin(time), "v(inj)": np.sin(time)}
    with pytest.raises(MeasureError, match="v\\(injd\\)"):
        ilfd.swings(waves, 6e-9)


def test_swings_read_each_net():
    time = irregular_time(6e-9)
    carrier = np.sin(2 * np.pi * 8e9 * time)
    output = np.sin(2 * np.pi * 4e9 * time)
    waves = {"time": time, "v(outp)": 0.9 + 0.05 * output, "v(outn)": 0.9 - 0.05 * output,
             "v(inj)": 0.8 + 0.20 * carrier, "v(injd)": 0.8 - 0.18 * carrier}
    swing = ilfd.swings(waves, 6e-9)
    assert swing["out"] == pytest.approx(0.10, rel=0.01)
    assert swing["inj"] == pytest.approx(0.20, rel=0.01)
    assert swing["injd"] == pytest.approx(0.18, rel=0.01)


# the code the swing is read at

def test_swing_code_is_the_trimmed_code():
    locked = {code: code in (2, 3, 4) for code in range(8)}
    drifts = {code: 0.1e-12 if locked[code] else 5e-12 for code in range(8)}
    drifts[4] = 0.01e-12
    assert ilfd.swing_code(locked, drifts) == (3, None)


def test_without_a_trim_the_code_that_drifts_least_is_taken():
    locked = {code: False for code in range(8)}
    for first, second in ((1.2e-12, 0.8e-12), (0.8e-12, 1.2e-12)):
        drifts = {code: 9e-12 for code in range(8)}
        drifts[2], drifts[5] = first, second
        code, reason = ilfd.swing_code(locked, drifts)
        assert code == (5 if second < first else 2)
        assert "no code" in reason


def test_codes_out_of_a_run_give_no_trim():
    locked = {code: code in (1, 4) for code in range(8)}
    drifts = {code: 0.2e-12 * (code + 1) for code in range(8)}
    code, reason = ilfd.swing_code(locked, drifts)
    assert code == 0 and "run" in reason


# output phase and its tone

def test_output_phase_leads_when_the_output_is_early():
    for sign in (+1, -1):
        time, output, injected = locked_output(lambda moment: sign * 0.02 * np.sin(2 * np.pi * F_RIPPLE * moment))
        edges, phase = output_phase(time, output, injected, LEAD, STOP)
        amplitude = tone(edges, phase, F_RIPPLE, LEAD, STOP)
        # a sin(w t) is the real part of -j a exp(j w t)
        assert amplitude == pytest.approx(-1j * sign * 0.02, abs=0.0005)


def test_output_phase_is_flat_at_exactly_half():
    time, output, injected = locked_output(lambda moment: 0.0 * moment)
    _, phase = output_phase(time, output, injected, LEAD, STOP)
    assert np.ptp(phase) < 1e-4


def test_tone_of_a_supply_beside_a_slope():
    time = irregular_time(STOP)
    supply = 1.2 + 2e-3 * time / STOP + 0.01 * np.cos(2 * np.pi * F_RIPPLE * time + 0.7)
    assert tone(time, supply, F_RIPPLE, LEAD, STOP) == pytest.approx(0.01 * np.exp(0.7j), abs=1e-4)


def test_harmonics_stay_out_of_the_tone():
    time = irregular_time(STOP)
    for harmonic in (2, 3, 5):
        for angle in (0.0, 0.7, 1.9):
            supply = 1.2 + 0.01 * np.cos(2 * np.pi * harmonic * F_RIPPLE * time + angle)
            assert abs(tone(time, supply, F_RIPPLE, LEAD, STOP)) < 1e-5


def test_tone_needs_a_cycle_samples_and_the_window():
    time = irregular_time(STOP)
    values = np.sin(2 * np.pi * F_RIPPLE * time)
    with pytest.raises(MeasureError, match="shorter than a cycle"):
        tone(time, values, F_RIPPLE, LEAD, LEAD + 30e-9)
    with pytest.raises(MeasureError, match="outside"):
        tone(time, values, F_RIPPLE, LEAD, STOP + 5e-9)
    with pytest.raises(MeasureError, match="at least 8"):
        tone(np.linspace(0, STOP, 6), np.zeros(6), F_RIPPLE, 0.0, STOP)


def test_too_few_crossings_fail():
    time = irregular_time(STOP)
    with pytest.raises(MeasureError, match="rising crossings"):
        output_phase(time, np.ones_like(time), F_INJECTED * time, LEAD, STOP)


# Adler's conversion

@pytest.mark.parametrize("free", [4.02e9, 3.97e9, 4.0e9])
def test_pushing_recovers_the_free_running_shift(free):
    half_range = 100e6
    ripple = 0.01
    pushing = 0.015
    excess = adler(free, half_range, lambda moment: pushing * free * ripple * np.sin(2 * np.pi * F_RIPPLE * moment))
    time, output, injected = locked_output(excess)
    edges, phase = output_phase(time, output, injected, LEAD, STOP)
    amplitude = abs(tone(edges, phase, F_RIPPLE, LEAD, STOP))
    low, high = 2 * (free - half_range), 2 * (free + half_range)
    assert adler_pushing(amplitude, ripple, F_RIPPLE, low, high, F_INJECTED) == pytest.approx(pushing, rel=0.02)
    # the same phase against twice the ripple is half the pushing
    assert adler_pushing(amplitude, 2 * ripple, F_RIPPLE, low, high, F_INJECTED) == pytest.approx(pushing / 2, rel=0.02)


def test_pushing_grows_towards_an_edge():
    centre = adler_pushing(0.005, 0.01, F_RIPPLE, 7.8e9, 8.2e9, 8.0e9)
    near = adler_pushing(0.005, 0.01, F_RIPPLE, 7.8e9, 8.2e9, 8.18e9)
    assert near < centre
    # 0.005 rad over a 100 MHz pole and 20 MHz is a shift of 510 kHz, 1.27 %/V of 4.0 GHz
    assert centre == pytest.approx(0.005 * np.hypot(100e6, 20e6) / 4.0e9 / 0.01, rel=1e-9)


def test_pushing_outside_the_lock_or_without_ripple_fails():
    with pytest.raises(MeasureError, match="outside the lock range"):
        adler_pushing(0.005, 0.01, F_RIPPLE, 8.2e9, 7.8e9, 8.0e9)
    with pytest.raises(MeasureError, match="outside the lock range"):
        adler_pushing(0.005, 0.01, F_RIPPLE, 7.8e9, 7.95e9, 8.0e9)
    with pytest.raises(MeasureError, match="positive"):
        adler_pushing(0.005, 0.0, F_RIPPLE, 7.8e9, 8.2e9, 8.0e9)
    with pytest.raises(MeasureError, match="positive"):
        adler_pushing(float("nan"), 0.01, F_RIPPLE, 7.8e9, 8.2e9, 8.0e9)


# lock under the ripple

def ripple_waves(excess, amplitude=lambda time: 0.15 + 0 * time):
    time = irregular_time(STOP)
    output = amplitude(time) * np.sin(2 * np.pi * F_INJECTED / 2 * time + excess(time) + 0.4)
    return {"time": time, "v(dp)": 0.52 + output / 2, "v(dn)": 0.52 - output / 2, "v(phase)": F_INJECTED * time}


def test_a_phase_that_follows_the_ripple_is_locked():
    # 34 mrad of 20 MHz phase moves 0.5 ps within a 3 ns window, which the step decision would refuse
    result = ilfd.ripple_lock(ripple_waves(lambda time: 0.034 * np.sin(2 * np.pi * F_RIPPLE * time)), LEAD, STOP)
    assert result["lock"], result["reason"]
    assert abs(result["tone"]) == pytest.approx(0.034, rel=0.02)
    assert result["drift"] < 0.02e-12


def test_a_slow_beat_under_the_ripple_is_not_locked():
    # 0.01 % of 4 GHz slips 5 ps over the cycle
    for sign in (+1, -1):
        excess = lambda time: 0.034 * np.sin(2 * np.pi * F_RIPPLE * time) + sign * 2 * np.pi * 0.4e6 * time
        result = ilfd.ripple_lock(ripple_waves(excess), LEAD, STOP)
        assert not result["lock"]
        assert result["drift"] == pytest.approx(5e-12, rel=0.05)


def test_a_slip_under_the_ripple_is_not_locked():
    excess = lambda time: 2 * np.pi * np.clip((time - 35e-9) / 2e-9, 0, 1)
    result = ilfd.ripple_lock(ripple_waves(excess), LEAD, STOP)
    assert not result["lock"]


def test_a_collapsing_swing_under_the_ripple_is_not_locked():
    result = ilfd.ripple_lock(ripple_waves(lambda time: 0 * time, lambda time: 0.15 * np.exp(-time / 200e-9)),
                              LEAD, STOP)
    assert not result["lock"] and "falls" in result["reason"]
    small = ilfd.ripple_lock(ripple_waves(lambda time: 0 * time, lambda time: 0.08 + 0 * time), LEAD, STOP)
    assert not small["lock"] and "swing 0.080" in small["reason"]


def test_ripple_lock_needs_the_phase():
    waves = ripple_waves(lambda time: 0 * time)
    del waves["v(phase)"]
    with pytest.raises(MeasureError, match="v\\(phase\\)"):
        ilfd.ripple_lock(waves, LEAD, STOP)
