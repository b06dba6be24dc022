"""Known-answer tests for the settling run's projected final error and its stop rule."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sampling  # noqa: E402
from measure import MeasureError, mean_noise, settle_projection, ten_cycle_means  # noqa: E402

NULL = 0.37
START = 0.25


def creep(final, moved, ratio, count=201, span=20):
    """Error at each cycle approaching final by an exponential whose span-cycle moves shrink by ratio."""
    return final - moved * ratio ** (np.arange(count) / span)


# means to projection

@pytest.mark.parametrize("sign", [1, -1])
def test_creep_projects_its_final_value(sign):
    final = sign * 0.0118
    means = final - sign * 0.0105 * 0.78 ** np.arange(5)
    result = settle_projection(means, 0.0, START)
    assert result["ratios"] == pytest.approx([0.78] * 3, rel=1e-9)
    assert result["projections"] == pytest.approx([final] * 3, rel=1e-9)
    assert result["projected"] == pytest.approx(final, rel=1e-9)
    assert result["settled"]


def test_creep_from_the_review_projects_its_tail():
    # ten-cycle means at cycles 60 to 140 at fast, in % of the start
    means = np.array([1.25, 2.01, 2.67, 3.18, 3.57]) / 100 * START
    result = settle_projection(means, 0.0, START)
    assert result["ratios"] == pytest.approx([0.66 / 0.76, 0.51 / 0.66, 0.39 / 0.51], rel=1e-9)
    assert result["projected"] / START * 100 == pytest.approx(3.57 + 0.39 * (0.39 / 0.51) / (1 - 0.39 / 0.51),
                                                              rel=1e-9)
    assert result["settled"]
    assert not settle_projection(means[:4], 0.0, START)["settled"]


def test_ringing_gives_no_projection_until_the_moves_share_a_sign():
    means = [2.0, 0.5, 1.2, 1.5, 1.65, 1.725]
    result = settle_projection(means, 0.0, 100.0)
    assert result["projections"][0] is None
    assert result["projections"][1:] == pytest.approx([1.5 + 0.3 * 0.75, 1.8, 1.8], rel=1e-9)
    assert result["settled"]
    assert result["projected"] == pytest.approx(1.8, rel=1e-9)
    assert not settle_projection(means[:4], 0.0, 100.0)["settled"]


@pytest.mark.parametrize("count", [3, 4, 5, 6])
def test_growing_run_never_counts(count):
    # the formula alone would project 0.00 % at every check
    means = [1.00, 1.40, 1.96, 2.744, 3.8416, 5.37824][:count]
    result = settle_projection(means, 0.0, 100.0)
    assert result["ratios"] == pytest.approx([1.4] * (count - 2), rel=1e-9)
    assert result["projections"] == [None] * (count - 2)
    assert result["projected"] is None
    assert not result["settled"]


@pytest.mark.parametrize("count", [3, 4, 5])
def test_turning_point_never_counts(count):
    means = [3.00, 2.70, 2.75, 2.85, 3.00][:count]
    result = settle_projection(means, 0.0, 100.0)
    assert result["projections"] == [None] * (count - 2)
    assert not result["settled"]


@pytest.mark.parametrize("means, ratios", [
    ([1.0, 1.0, 0.75, 0.625], [None, 0.5]),
    ([1.0, 0.9, 0.9, 0.9], [0.0, None]),
    ([0.5, 0.5, 0.5, 0.5], [None, None]),
])
def test_zero_move_gives_no_ratio(means, ratios):
    result = settle_projection(means, 0.0, 1.0)
    assert result["ratios"] == ratios
    assert result["projections"][0] is None
    assert not result["settled"]


def test_slow_shrink_does_not_count():
    means = 0.01 - 0.005 * 0.95 ** np.arange(4)
    result = settle_projection(means, 0.0, START)
    assert result["ratios"] == pytest.approx([0.95, 0.95], rel=1e-9)
    assert result["projections"] == [None, None]


def test_moves_within_the_noise_do_not_count():
    means = 0.01 - 0.0004 * 0.5 ** np.arange(4)
    # moves of 0.0002, 0.0001 and 0.00005 against a floor of 3 sqrt(2) times the noise
    assert settle_projection(means, 0.00005 / (3 * np.sqrt(2)) * 0.99, START)["settled"]
    result = settle_projection(means, 0.00005 / (3 * np.sqrt(2)) * 1.01, START)
    assert result["projections"] == [pytest.approx(0.01, rel=1e-9), None]
    assert not result["settled"]


@pytest.mark.parametrize("second, settled", [(0.0104, True), (0.0106, False)])
def test_projections_must_agree_to_the_tolerance(second, settled):
    # 0.2 % of a 0.25 cycle start is 0.0005 cycle; the first projection is 0.01
    means = [0.006, 0.008, 0.009]
    ratio = (second - 0.009) / 0.001 / (1 + (second - 0.009) / 0.001)
    means.append(0.009 + 0.001 * ratio)
    result = settle_projection(means, 0.0, START)
    assert result["projections"] == pytest.approx([0.01, second], rel=1e-9)
    assert result["settled"] is settled
    assert settle_projection(means, 0.0, -START)["settled"] is settled


@pytest.mark.parametrize("means, noise, start, tolerance, message", [
    ([1.0, 2.0], 0.0, 1.0, 0.002, "at least 3"),
    ([1.0, np.nan, 2.0], 0.0, 1.0, 0.002, "non-finite"),
    ([[1.0, 2.0, 3.0]], 0.0, 1.0, 0.002, "list of numbers"),
    ([1.0, 2.0, 3.0], -1e-6, 1.0, 0.002, "noise"),
    ([1.0, 2.0, 3.0], np.nan, 1.0, 0.002, "noise"),
    ([1.0, 2.0, 3.0], 0.0, 0.0, 0.002, "start"),
    ([1.0, 2.0, 3.0], 0.0, np.inf, 0.002, "start"),
    ([1.0, 2.0, 3.0], 0.0, 1.0, 0.0, "tolerance"),
])
def test_projection_bad_input_fails(means, noise, start, tolerance, message):
    with pytest.raises(MeasureError, match=message):
        settle_projection(means, noise, start, tolerance=tolerance)


@pytest.mark.parametrize("count, span, agree, message", [
    (4, 2, 1, "at least 5"),
    (7, 0, 3, "whole numbers"),
    (7, 2, 0, "whole numbers"),
    (7, 1.5, 3, "whole numbers"),
])
def test_projection_bad_span_fails(count, span, agree, message):
    with pytest.raises(MeasureError, match=message):
        settle_projection(1.0 - 0.5 ** np.arange(count), 0.0, 1.0, span, agree)


def test_projection_of_text_fails():
    with pytest.raises(ValueError):
        settle_projection(["1.0", "x", "2"], 0.0, 1.0)


def test_moves_over_two_checks_project_at_every_check():
    # means every ten cycles of an approach whose 20-cycle moves shrink by 0.81
    means = 0.02 - 0.01 * 0.9 ** np.arange(7)
    result = settle_projection(means, 0.0, START, span=2, agree=3)
    assert result["ratios"] == pytest.approx([0.81] * 3, rel=1e-9)
    assert result["projections"] == pytest.approx([0.02] * 3, rel=1e-9)
    assert result["settled"]


def test_every_one_of_the_last_checks_must_count():
    means = 0.02 - 0.01 * 0.9 ** np.arange(7)
    means[3] += 0.002
    result = settle_projection(means, 0.0, START, span=2, agree=3)
    assert result["projections"][0] is not None
    assert result["projections"][1] is None
    assert not result["settled"]
    assert settle_projection(means, 0.0, START, span=2, agree=1)["settled"]


def test_a_projection_out_of_line_in_the_middle_stops_the_rule():
    means = 0.02 - 0.01 * 0.9 ** np.arange(7)
    means[5] -= 0.0004
    result = settle_projection(means, 0.0, START, span=2, agree=3)
    assert None not in result["projections"]
    assert max(result["projections"]) - min(result["projections"]) > 0.002 * START
    assert not result["settled"]


# per-cycle errors to means and noise

def test_ten_cycle_means_take_the_windows_ending_spacing_apart():
    phases = NULL + np.arange(75, dtype=float)
    # windows end at 15, 25, ... 75: means of 5..14, 15..24, ... 65..74
    assert ten_cycle_means(phases, NULL) == pytest.approx(np.arange(9.5, 70, 10), rel=1e-12)
    assert ten_cycle_means(phases, NULL, spacing=20, count=4) == pytest.approx([9.5, 29.5, 49.5, 69.5], rel=1e-12)
    assert ten_cycle_means(phases, NULL, cycles=5, spacing=30, count=2) == pytest.approx([42.0, 72.0], rel=1e-12)


@pytest.mark.parametrize("phases, cycles, spacing, count, message", [
    (NULL + np.arange(69.0), 10, 10, 7, "at least 70"),
    (NULL + np.arange(69.0), 10, 20, 4, "at least 70"),
    (np.concatenate((np.full(69, NULL), [np.nan])), 10, 10, 7, "non-finite"),
    (NULL + np.arange(80.0), 0, 10, 7, "whole numbers"),
    (NULL + np.arange(80.0), 10, 2.5, 7, "whole numbers"),
    (NULL + np.arange(80.0), 10, 10, 0, "whole numbers"),
])
def test_ten_cycle_means_bad_input_fails(phases, cycles, spacing, count, message):
    with pytest.raises(MeasureError, match=message):
        ten_cycle_means(phases, NULL, cycles, spacing, count)


def test_noise_of_the_mean_about_the_trend():
    # a pattern with no mean and no slope over the window: residual sum 4 a^2 over 8 degrees of freedom
    pattern = np.array([1, -1, -1, 1, 0, 0, 0, 0, 0, 0]) * 2e-4
    phases = NULL + 0.003 + 1e-4 * np.arange(30)
    phases[-10:] += pattern
    assert mean_noise(phases, NULL) == pytest.approx(2e-4 / np.sqrt(20), rel=1e-9)
    phases[-12] += 1.0
    assert mean_noise(phases, NULL) == pytest.approx(2e-4 / np.sqrt(20), rel=1e-9)
    assert mean_noise(NULL - 0.002 * np.arange(12), NULL) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("phases, cycles, message", [
    (NULL + np.arange(9.0), 10, "at least 10"),
    (np.concatenate((np.full(9, NULL), [np.inf])), 10, "non-finite"),
    (NULL + np.arange(12.0), 2, "at least 3"),
])
def test_noise_bad_input_fails(phases, cycles, message):
    with pytest.raises(MeasureError, match=message):
        mean_noise(phases, NULL, cycles)


# the settling run's stop rule on synthetic waves

class Corner:
    vdd = 1.2
    name = "typ"

    def __init__(self, folder):
        self.dir = folder


CK_FALLING = sampling.REFERENCE_DELAY + 150e-12


def clock_waves(path, falling, rising, cycles=12, level=1.2):
    """waves.txt with ck falling at falling and rising at rising within each reference period."""
    period = sampling.T_REF
    rows = []
    for k in range(cycles):
        for edge, before, after in sorted([(falling, level, 0.0), (rising, 0.0, level)]):
            rows += [(k * period + edge - 1e-12, before), (k * period + edge + 1e-12, after)]
    path.mkdir(parents=True, exist_ok=True)
    (path / "waves.txt").write_text("time v(ck)\n" + "".join(f"{t:.15e} {v:.15e}\n" for t, v in rows))


def fake_run(errors, pauses, shift=0.0):
    """A stand-in for ngspice_until that writes waves with ck falling 150 ps (plus shift) after each rising edge
    of the source and the excess phase at NULL + errors[k] on the k-th falling edge."""
    period = sampling.T_REF
    edges = sampling.SEN_ON + CK_FALLING + shift + period * np.arange(len(errors))
    times, ck, excess = [], [], []
    for edge, error in zip(edges, errors):
        times += [edge - 1e-12, edge + 1e-12, edge + period / 2 - 1e-12, edge + period / 2 + 1e-12]
        ck += [1.2, 0.0, 0.0, 1.2]
        excess += [NULL + error] * 4
    times, ck, excess = np.array(times), np.array(ck), np.array(excess)

    def run(folder, name, text, waves, stop, checks, done, step, osdi):
        def write(until):
            keep = times <= until
            rows = np.column_stack((times[keep], excess[keep], np.full(keep.sum(), 0.62), ck[keep]))
            (folder / "waves.txt").write_text("time v(excess) v(vt) v(ck)\n"
                                              + "".join(" ".join(f"{v:.15e}" for v in row) + "\n" for row in rows))
        folder.mkdir(parents=True, exist_ok=True)
        for check in checks:
            write(check)
            pauses.append(check)
            if done(folder):
                return check
        write(stop)
        pauses.append(stop)
        return stop
    return run


def settle(tmp_path, monkeypatch, errors, shift=0.0):
    pauses = []
    clock_waves(tmp_path / "reference", CK_FALLING, CK_FALLING + sampling.T_REF / 2)
    monkeypatch.setattr(sampling, "body", lambda *arguments, **options: "")
    monkeypatch.setattr(sampling, "ngspice_until", fake_run(errors, pauses, shift))
    result = sampling.settle(Corner(tmp_path), {}, {"null": NULL})
    cycle = [round((pause - sampling.SEN_ON) / sampling.T_REF - 0.5) for pause in pauses]
    return result, cycle


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_stops_on_an_agreeing_projection(tmp_path, monkeypatch, sign):
    errors = sign * creep(0.0118, 0.0118 - 0.0031, 0.78)
    errors[0] = sign * START
    result, cycles = settle(tmp_path, monkeypatch, errors)
    assert result["stopped"]
    assert cycles == [70]
    assert result["cycles"] == 70
    assert result["projected"] == pytest.approx(sign * 0.0118, rel=1e-6)
    assert result["settled_pct"] == pytest.approx(0.0118 / START * 100, rel=1e-6)
    assert result["settled_pct"] > result["worst_pct"]
    assert result["ratios"] == pytest.approx([0.78] * 3, rel=1e-6)


def test_settle_takes_the_worst_cycle_when_it_is_worse(tmp_path, monkeypatch):
    count = np.arange(201)
    errors = 0.002 + 0.02 * 0.5 ** (count / 20) + 0.0003 * (-1.0) ** count
    errors[0] = START
    result, cycles = settle(tmp_path, monkeypatch, errors)
    assert result["stopped"]
    assert cycles == [70]
    assert result["projected"] == pytest.approx(0.002, rel=1e-6)
    assert result["worst_pct"] == pytest.approx(np.max(np.abs(errors[61:71])) / START * 100, rel=1e-9)
    assert result["settled_pct"] == pytest.approx(result["worst_pct"], rel=1e-12)
    assert result["settled_pct"] > result["projected_pct"]


def test_settle_of_the_review_creep_projects_past_its_last_mean(tmp_path, monkeypatch):
    # the mean at fast crept toward 4.73 % of the start with a 280 ns time constant
    count = np.arange(201)
    errors = START * (0.0473 - 0.0473 * np.exp(-count / 70.0))
    errors[0] = START
    result, cycles = settle(tmp_path, monkeypatch, errors)
    assert result["stopped"]
    assert result["settled_pct"] == pytest.approx(4.73, abs=0.1)
    assert result["projected_pct"] > 100 * result["final"] / START + 0.5


def test_settle_waits_out_a_ringing_tail(tmp_path, monkeypatch):
    # a slow mode toward +1.04 % of the start with a 125-cycle time constant under a ringing of 33 cycles,
    # as fitted to the typical corner's run; two 20-cycle projections agree at cycle 100 at -1.1 %
    count = np.arange(201)
    angle = 2 * np.pi * count / 33.0
    percent = 1.04 - 5.50 * np.exp(-count / 125.0) + 0.905 ** count * (-77.3 * np.cos(angle) + 107.1 * np.sin(angle))
    errors = START * percent / 100
    errors[0] = START
    means = ten_cycle_means(NULL + errors[:101], NULL, spacing=20, count=4)
    assert settle_projection(means, 0.0, START)["settled"]
    result, cycles = settle(tmp_path, monkeypatch, errors)
    assert result["stopped"]
    assert cycles[-1] > 100
    assert result["projected_pct"] == pytest.approx(1.04, abs=0.05)


@pytest.mark.parametrize("errors", [
    START * np.concatenate(([1.0], 0.01 * 1.4 ** (np.arange(200) / 20))),
    START * np.concatenate(([1.0], 0.03 + 0.002 * np.sin(2 * np.pi * np.arange(200) / 80))),
    START * np.concatenate(([1.0], 0.02 + 0.0002 * np.arange(200) / 20)),
])
def test_settle_that_never_settles_fails_at_the_cap(tmp_path, monkeypatch, errors):
    result, cycles = settle(tmp_path, monkeypatch, errors)
    assert cycles == list(range(70, 201, 10))
    assert not result["stopped"]
    assert result["settled_pct"] is None
    assert result["cycles"] == 200
    assert len(result["means"]) == 7


def test_settle_of_a_garbled_wave_fails(tmp_path, monkeypatch):
    errors = creep(0.0118, 0.0118 - 0.0031, 0.78)
    errors[40] = np.nan
    with pytest.raises(MeasureError):
        settle(tmp_path, monkeypatch, errors)


def test_settle_without_waves_fails(tmp_path, monkeypatch):
    def silent(folder, name, text, waves, stop, *arguments):
        folder.mkdir()
        return stop

    clock_waves(tmp_path / "reference", CK_FALLING, CK_FALLING + sampling.T_REF / 2)
    monkeypatch.setattr(sampling, "body", lambda *arguments, **options: "")
    monkeypatch.setattr(sampling, "ngspice_until", silent)
    with pytest.raises(MeasureError, match="no such file"):
        sampling.settle(Corner(tmp_path), {}, {"null": NULL})


def test_settle_without_the_reference_run_fails(tmp_path, monkeypatch):
    errors = creep(0.0118, 0.0118 - 0.0031, 0.78)
    monkeypatch.setattr(sampling, "body", lambda *arguments, **options: "")
    monkeypatch.setattr(sampling, "ngspice_until", fake_run(errors, []))
    with pytest.raises(sampling.BenchError, match="reference run"):
        sampling.settle(Corner(tmp_path), {}, {"null": NULL})


@pytest.mark.parametrize("shift", [-300e-12, 80e-12])
def test_settle_with_an_edge_outside_the_swing_fails(tmp_path, monkeypatch, shift):
    errors = creep(0.0118, 0.0118 - 0.0031, 0.78)
    errors[0] = START
    with pytest.raises(sampling.BenchError, match="outside the carrier's full swing"):
        settle(tmp_path, monkeypatch, errors, shift)


def test_settle_on_the_full_carrier_needs_no_window(tmp_path, monkeypatch):
    errors = creep(0.0118, 0.0118 - 0.0031, 0.78)
    errors[0] = START
    monkeypatch.setattr(sampling, "body", lambda *arguments, **options: "")
    monkeypatch.setattr(sampling, "ngspice_until", fake_run(errors, [], 80e-12))
    result = sampling.settle(Corner(tmp_path), {}, {"null": NULL}, full=True)
    assert result["stopped"]
