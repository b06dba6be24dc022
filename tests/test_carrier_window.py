"""Known-answer tests for the settling run's windowed carrier: its spans, the edge check and the model."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import sampling  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

FALLING = 1.140e-9
RISING = 3.176e-9


def clock_waves(path, falling, rising, cycles=12, level=1.2):
    period = sampling.T_REF
    rows = []
    for k in range(cycles):
        for edge, before, after in sorted([(falling, level, 0.0), (rising, 0.0, level)]):
            rows += [(k * period + edge - 2e-12, before), (k * period + edge + 2e-12, after)]
    path.mkdir(parents=True, exist_ok=True)
    (path / "waves.txt").write_text("time v(ck)\n" + "".join(f"{t:.15e} {v:.15e}\n" for t, v in rows))


# spans

@pytest.mark.parametrize("falling, rising", [(FALLING, RISING), (RISING, FALLING)])
def test_fine_span_reaches_back_past_the_source_edge(falling, rising):
    window = sampling.carrier_window(falling, rising)
    assert window["edge1"] == falling and window["edge2"] == rising
    assert window["before"] == pytest.approx(176e-12 + 300e-12, rel=1e-12)
    assert window["after"] == pytest.approx(100e-12 + 100e-12 + 100e-12, rel=1e-12)
    assert window["lead"] == 300e-12 and window["lag"] == 100e-12 and window["fade"] == 100e-12
    assert window["fine"] == 2.5e-12 and window["medium"] == 20e-12 and window["coarse"] == 40e-12
    assert window["tref"] == 4e-9


def test_fine_span_covers_the_carrier_where_the_clock_is_early():
    window = sampling.carrier_window(1.05e-9, 3.06e-9)
    assert window["before"] == pytest.approx(300e-12 + 100e-12, rel=1e-12)


@pytest.mark.parametrize("falling, rising", [(1.14e-9, 1.6e-9), (0.95e-9, 2.95e-9)])
def test_overlapping_spans_fail(falling, rising):
    # the second pair comes just before the source's edges, so each span reaches back a whole period
    with pytest.raises(BenchError, match="overlap"):
        sampling.carrier_window(falling, rising)


def test_edges_outside_the_full_swing_are_found():
    window = sampling.carrier_window(FALLING, RISING)
    period = sampling.T_REF
    inside = [FALLING + 2 * period, FALLING - 249e-12, FALLING + 49e-12 + period, RISING + 40e-12 + 3 * period]
    outside = [FALLING - 260e-12, FALLING + 60e-12 + period, RISING - 400e-12, FALLING + 1e-9]
    found = sampling.outside_swing(inside + outside, window)
    assert found == pytest.approx(outside, rel=1e-12)
    assert len(sampling.outside_swing(inside, window)) == 0


# edges from the reference run

@pytest.mark.parametrize("falling, rising", [(FALLING, RISING), (RISING, FALLING)])
def test_clock_edges_from_the_waves(tmp_path, falling, rising):
    clock_waves(tmp_path, falling, rising)
    found = sampling.clock_edges(tmp_path)
    assert found == pytest.approx((falling, rising), abs=1e-15)


def test_clock_edges_without_waves_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        sampling.clock_edges(tmp_path)


def test_clock_edges_of_a_short_run_fail(tmp_path):
    clock_waves(tmp_path, FALLING, RISING, cycles=5)
    with pytest.raises(BenchError, match="at least 10"):
        sampling.clock_edges(tmp_path)


# the model in ngspice

def envelope(time, window):
    """Full swing from lead before edge2 to lag after edge1, raised-cosine fades outside, zero in the hold."""
    track = (window["edge1"] - window["edge2"]) % window["tref"]
    span = window["lead"] + track + window["lag"]
    since = (time - window["edge2"] + window["lead"]) % window["tref"]
    since = np.where(since > window["tref"] - window["fade"], since - window["tref"], since)
    shape = np.where((since >= 0) & (since <= span), 1.0, 0.0)
    rise = since < 0
    fall = (since > span) & (since < span + window["fade"])
    shape = np.where(rise, 0.5 * (1 + np.cos(np.pi * since / window["fade"])), shape)
    return np.where(fall, 0.5 * (1 + np.cos(np.pi * (since - span) / window["fade"])), shape)


@pytest.mark.ngspice
def test_windowed_carrier_in_ngspice(tmp_path):
    if not sampling.CARRIER.is_file():
        pytest.fail(f"{sampling.CARRIER} is missing: run make models")
    window = sampling.carrier_window(FALLING, RISING)
    oscillator = {"coefficients": [0.0, 4e8, 8e9], "vt_lock": 0.6, "vt_mid": 0.6, "amp": 0.8, "common": 0.55}
    stop = 3 * sampling.T_REF
    deck = "\n".join(["* windowed carrier", "vvt vt 0 0.6", "nosc vt tp tn excess carrier",
                      sampling.carrier_model(oscillator, window), "rtp tp 0 1meg", "rtn tn 0 1meg",
                      ".ic v(excess)=0"])
    spice.ngspice(tmp_path, "carrier", deck + spice.control(["v(tp)", "v(tn)"], stop, window["coarse"],
                                                            [sampling.CARRIER]))
    waves = measure.read_wrdata(tmp_path / "waves.txt")
    time = waves["time"]

    # swing and common mode
    expected = 0.8 * envelope(time, window) * np.sin(2 * np.pi * 8e9 * time)
    assert np.max(np.abs(waves["v(tp)"] - waves["v(tn)"] - expected)) < 1e-3
    assert np.max(np.abs(waves["v(tp)"] + waves["v(tn)"] - 1.1)) < 1e-3
    points = np.array([RISING - 350e-12, FALLING + 125e-12, FALLING + 1e-9, RISING + 1e-9, RISING - 500e-12])
    assert envelope(points, window) == pytest.approx([0.5, 0.5 * (1 + np.cos(np.pi / 4)), 0.0, 1.0, 0.0], abs=1e-12)

    # step: fine over each edge's span, medium in the track phase (ck high), coarse in the hold phase
    steps = np.diff(time)
    fine = np.zeros(len(steps), dtype=bool)
    for centre in (FALLING, RISING):
        fine |= (time[:-1] - centre + window["before"]) % sampling.T_REF < window["before"] + window["after"]
    track = ~fine & ((time[:-1] - RISING) % sampling.T_REF < (FALLING - RISING) % sampling.T_REF)
    hold = ~fine & ~track
    assert fine.sum() > 500 and track.sum() > 50 and hold.sum() > 30
    assert np.max(steps[fine]) <= 2.5e-12 * (1 + 1e-6)
    assert np.max(steps[track]) <= 20e-12 * (1 + 1e-6)
    assert np.max(steps[track]) >= 0.9 * 20e-12
    assert np.max(steps[hold]) >= 0.9 * 40e-12
    assert len(time) < 0.55 * stop / 2.5e-12
