"""Known-answer tests for the arithmetic that turns bench results into signoff figures."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ilfd  # noqa: E402
import ilfd_preset  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402
from measure import MeasureError, lock_power  # noqa: E402
from spice import BenchError  # noqa: E402

GHZ = 1e9
MHZ = 1e6
TUNES = (0.3, 0.6, 0.9)


def bands(top=8.75 * GHZ, step=100 * MHZ, reach=120 * MHZ, moved=None):
    """Sixteen straight tuning curves, band 0 highest, each spanning +-reach about its centre.

    moved maps (code, tune) to a replacement frequency. Adjacent bands overlap by
    (2 reach - step) / step, 1.4 steps with the defaults, and bands 5 to 10 touch 7.8 to 8.2 GHz.
    """
    low, mid, high = TUNES
    curves = {code: {low: top - code * step - reach, mid: top - code * step, high: top - code * step + reach}
              for code in range(16)}
    for (code, tune), frequency in (moved or {}).items():
        curves[code][tune] = frequency
    return curves


# vco bench: band overlap

def test_overlap_of_evenly_spaced_bands():
    assert vco.overlap(bands(), TUNES) == pytest.approx(1.4)


def test_overlap_by_hand():
    # band 6 reaches 8.20 GHz at the top of the window, band 5 starts at 8.25 - 0.12 = 8.13 GHz,
    # and their centres lie 100 MHz apart, so (8.20 - 8.13) / 0.10 = 0.70
    assert vco.overlap(bands(moved={(6, 0.9): 8.20 * GHZ}), TUNES) == pytest.approx(0.70)


@pytest.mark.parametrize("band_six, band_ten", [(8.20 * GHZ, 7.81 * GHZ), (8.21 * GHZ, 7.80 * GHZ)],
                         ids=["low code worse", "high code worse"])
def test_overlap_finds_the_worst_pair_at_either_end(band_six, band_ten):
    # one pair at 0.70 and one at 0.80 steps, the worse at the low code and then at the high code
    curves = bands(moved={(6, 0.9): band_six, (10, 0.9): band_ten})
    assert vco.overlap(curves, TUNES) == pytest.approx(0.70)


def test_overlap_skips_pairs_away_from_the_range():
    # bands 0 and 1 miss each other by 0.3 steps, but neither comes down to 8.2 GHz
    assert vco.overlap(bands(moved={(1, 0.9): 8.60 * GHZ}), TUNES) == pytest.approx(1.4)


def test_band_above_its_neighbour_is_negative():
    # band 8 sits 10 MHz above band 7 at mid-window, against a mean step of 100 MHz
    curves = bands(moved={(8, 0.3): 7.94 * GHZ, (8, 0.6): 8.06 * GHZ, (8, 0.9): 8.18 * GHZ})
    assert vco.overlap(curves, TUNES) == pytest.approx(-0.1)


def test_bands_in_reverse_order_are_negative():
    curves = {code: {tune: frequency for tune, frequency in band.items()}
              for code, band in zip(range(16), reversed(list(bands().values())))}
    assert vco.overlap(curves, TUNES) == pytest.approx(-1.0)


def test_overlap_without_a_band_at_the_range_fails():
    with pytest.raises(BenchError, match="no band touches"):
        vco.overlap(bands(top=10.75 * GHZ), TUNES)


def test_overlap_with_a_band_missing_fails():
    curves = bands()
    del curves[15]
    with pytest.raises((KeyError, BenchError)):
        vco.overlap(curves, TUNES)


# vco bench: ends of the tuning range

def test_reach_takes_the_last_band_low_and_band_zero_high():
    assert vco.reach(bands(), TUNES) == pytest.approx((7.13 * GHZ, 8.87 * GHZ))


def test_reach_with_a_band_missing_fails():
    curves = bands()
    del curves[0]
    with pytest.raises(BenchError, match="lack"):
        vco.reach(curves, TUNES)


# loop bench: power in lock

BLOCKS_W = {"xvco": 12.0e-3, "xilfd": 4.5e-3, "xpfd": 0.25e-3, "xsspd": 0.8e-3}


@pytest.mark.parametrize("idle, run, expected", [(0.25e-3, 1.75e-3, 31.5e-3), (1.75e-3, 0.25e-3, 28.5e-3)],
                         ids=["run above idle", "run below idle"])
def test_lock_power_replaces_the_helper_share(idle, run, expected):
    result = lock_power(30.0e-3, dict(BLOCKS_W, xpfd=idle), "xpfd", run)
    assert result["power_w"] == pytest.approx(expected)
    assert result["idle_w"] == pytest.approx(idle)
    assert result["helper_w"] == pytest.approx(run)


def test_lock_power_parts_add_up():
    result = lock_power(30.0e-3, BLOCKS_W, "xpfd", 1.75e-3)
    assert result["rest_w"] == pytest.approx(29.75e-3)
    assert result["rest_w"] + result["idle_w"] == pytest.approx(30.0e-3)
    assert result["rest_w"] + result["helper_w"] == pytest.approx(result["power_w"])


def test_lock_power_reads_only_the_helper():
    result = lock_power(30.0e-3, dict(BLOCKS_W, xvco=1.0, xilfd=0.0), "xpfd", 1.75e-3)
    assert result["power_w"] == pytest.approx(31.5e-3)


def test_lock_power_bad_input_fails():
    with pytest.raises(MeasureError, match="no power for xpfd"):
        lock_power(30.0e-3, {"xvco": 12.0e-3}, "xpfd", 1.75e-3)
    with pytest.raises(MeasureError, match="no power for xpfd"):
        lock_power(30.0e-3, {}, "xpfd", 1.75e-3)
    with pytest.raises(MeasureError, match="finite"):
        lock_power(30.0e-3, BLOCKS_W, "xpfd", float("nan"))
    with pytest.raises(MeasureError, match="finite"):
        lock_power(float("inf"), BLOCKS_W, "xpfd", 1.75e-3)
    with pytest.raises(MeasureError, match="more than"):
        lock_power(0.1e-3, BLOCKS_W, "xpfd", 1.75e-3)


# loop bench: ILFD preset

FAR = 3.7 * GHZ


def free_running(frequencies):
    """Every code far from 4.0 GHz except those in frequencies, a dict of code to frequency."""
    return [frequencies.get(code, FAR) for code in ilfd_preset.CODES]


@pytest.mark.parametrize("frequencies, expected", [
    ({2: 4.01 * GHZ, 5: 4.04 * GHZ}, 2),
    ({2: 4.04 * GHZ, 5: 3.995 * GHZ}, 5),
], ids=["lower code nearer", "higher code nearer"])
def test_preset_takes_the_nearest_code_that_divides(frequencies, expected):
    free = free_running(frequencies)
    assert ilfd_preset.preset(free, {code: 2.0 for code in frequencies}) == expected


@pytest.mark.parametrize("ratio", [2.0003, 1.9997, 3.0])
def test_preset_skips_a_nearer_code_that_does_not_divide(ratio):
    free = free_running({2: 4.001 * GHZ, 5: 4.04 * GHZ})
    assert ilfd_preset.preset(free, {2: ratio, 5: 2.0001}) == 5


def test_preset_keeps_a_division_inside_the_tolerance():
    free = free_running({2: 4.001 * GHZ, 5: 4.04 * GHZ})
    assert ilfd_preset.preset(free, {2: 2.0002, 5: 2.0}) == 2
    assert ilfd_preset.preset(free, {2: 1.9998, 5: 2.0}) == 2


def test_candidates_lie_within_the_span():
    # 1.5 % of 4.0 GHz is 60 MHz either side
    free = free_running({1: 3.93 * GHZ, 2: 3.95 * GHZ, 4: 4.05 * GHZ, 6: 4.07 * GHZ})
    assert ilfd_preset.candidates(free) == [2, 4]


def test_preset_without_a_candidate_fails():
    free = free_running({1: 3.93 * GHZ, 6: 4.07 * GHZ})
    with pytest.raises(BenchError, match="runs free within"):
        ilfd_preset.preset(free, {1: 2.0, 6: 2.0})


def test_preset_without_a_dividing_code_fails():
    free = free_running({2: 4.01 * GHZ, 5: 4.04 * GHZ})
    with pytest.raises(BenchError, match="divides 8.0 GHz by two"):
        ilfd_preset.preset(free, {2: 2.01, 5: 3.0})


def test_preset_bad_input_fails():
    with pytest.raises(BenchError, match="no division"):
        ilfd_preset.preset(free_running({2: 4.01 * GHZ, 5: 4.04 * GHZ}), {2: 2.0})
    with pytest.raises(BenchError, match="free-running frequencies"):
        ilfd_preset.preset([4.0 * GHZ] * 7, {code: 2.0 for code in range(7)})


def sine_waves(frequency, stop, tank=None, step=1e-12):
    time = np.arange(0.0, stop, step)
    output = 0.2 * np.sin(2 * np.pi * frequency * time + 0.4)
    waves = {"time": time, "v(dp)": 0.5 + output / 2, "v(dn)": 0.5 - output / 2}
    if tank is not None:
        carrier = 0.6 * np.sin(2 * np.pi * tank * time + 1.1)
        waves.update({"v(tp)": 0.5 + carrier / 2, "v(tn)": 0.5 - carrier / 2})
    return waves


def test_choose_returns_the_preset_of_its_runs(monkeypatch, tmp_path):
    # free-running runs at these frequencies, injected runs at 8.0 GHz dividing by 8.0 GHz / output
    free = free_running({1: 3.98 * GHZ, 3: 4.002 * GHZ, 4: 4.03 * GHZ})
    output = {1: 4.0 * GHZ, 3: 4.1 * GHZ, 4: 4.0 * GHZ}

    def read(path):
        run = Path(path).parent.name
        code = int(run[-1])
        if run.startswith("free"):
            return sine_waves(free[code], ilfd_preset.FREE_STOP)
        return dict(sine_waves(output[code], ilfd_preset.LOCK_STOP, tank=ilfd_preset.F_TARGET), code=code)

    monkeypatch.setattr(ilfd_preset, "deck", lambda *args: "")
    monkeypatch.setattr(ilfd_preset, "ngspice", lambda *args: None)
    monkeypatch.setattr(measure, "read_wrdata", read)
    monkeypatch.setattr(ilfd_preset.top, "inner_nodes", lambda netlist, cell: ["vigb"])
    monkeypatch.setattr(ilfd_preset.top, "warm_state", lambda waves, name, nodes: {"code": waves["code"]})
    corner = SimpleNamespace(dir=tmp_path, netlist=tmp_path / "kerfclk.spice")

    code, found, ratios, warm = ilfd_preset.choose(corner, {})
    assert code == 1
    assert list(ratios) == [1, 3, 4]
    assert ratios[1] == pytest.approx(2.0, abs=1e-5)
    assert ratios[3] == pytest.approx(8.0 / 4.1, abs=1e-5)
    assert found == pytest.approx(free, rel=1e-5)
    assert warm == {"code": 1}


# ILFD bench: lock edges of the trimmed code

def test_edges_bracket_each_side(monkeypatch):
    # locks from 3.3 % below to 2.1 % above the centre, so the search ends between 3.0 and 3.5 % below
    # and between 2.0 and 2.5 % above
    def trial(corner, name, code, state, centre, frequency, amplitude):
        offset = frequency / centre - 1
        return {"lock": -0.033 < offset < 0.021, "reason": "", "drift": 0.0, "swing": 0.2,
                "current": 2e-3 * (1 + offset)}

    monkeypatch.setattr(ilfd, "trial", trial)
    record = []
    low, high = ilfd.edges(None, "", 3, {}, 8.0 * GHZ, 0.75, record)
    assert low == pytest.approx([7.76 * GHZ, 7.72 * GHZ])
    assert high == pytest.approx([8.16 * GHZ, 8.20 * GHZ])
    locked = [result["current"] for result in record if result["lock"]]
    assert min(locked) == pytest.approx(2e-3 * (1 - 0.03))
    assert max(locked) == pytest.approx(2e-3 * (1 + 0.02))


def test_lock_range_reads_the_locked_trial_of_each_side():
    below, above = ilfd.lock_range([7.76 * GHZ, 7.72 * GHZ], [8.16 * GHZ, 8.20 * GHZ], 8.0 * GHZ)
    assert below == pytest.approx(3.0)
    assert above == pytest.approx(2.0)


def test_lock_range_keeps_unequal_sides_apart():
    below, above = ilfd.lock_range([7.84 * GHZ, 7.80 * GHZ], [8.28 * GHZ, 8.32 * GHZ], 8.0 * GHZ)
    assert (below, above) == (pytest.approx(2.0), pytest.approx(3.5))


@pytest.mark.parametrize("low, high", [
    ([7.72 * GHZ, 7.76 * GHZ], [8.16 * GHZ, 8.20 * GHZ]),
    ([7.76 * GHZ, 7.72 * GHZ], [8.20 * GHZ, 8.16 * GHZ]),
    ([8.04 * GHZ, 8.08 * GHZ], [8.16 * GHZ, 8.20 * GHZ]),
])
def test_lock_range_refuses_a_bracket_the_wrong_way_round(low, high):
    with pytest.raises(BenchError):
        ilfd.lock_range(low, high, 8.0 * GHZ)
