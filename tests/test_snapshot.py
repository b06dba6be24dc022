"""Runs that go on from an instant of an earlier run: the instant, the state taken and the coil cells."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import snapshot  # noqa: E402
import top  # noqa: E402
from spice import BenchError  # noqa: E402

T_REF = 4e-9
COILS = Path(__file__).resolve().parents[1] / "spice" / "coil.sp"


def waves(start, stop, points=4001):
    time = np.linspace(start, stop, points)
    return {"time": time, "tp": 0.6 + 0.3 * np.sin(2 * np.pi * 8e9 * time), "vt": 0.6 + 0 * time,
            "xvco.net3": 0.1 + 1e6 * time, "n.xvco.xm1.nsg13_lv_nmos#gp": 0 * time,
            "ven_drive": 1.2 + 0 * time, "vdd_xvco": 1.2 + 0 * time, "refsrc": -0.8 + 0 * time,
            "l.xcoil.lseries#branch": 1e-3 + 1e5 * time, "xcoil.lseries_open": 0.7 + 0 * time}


def coil():
    return top.Instance("xcoil", ["tp", "tn", "vss"], "coil_vco", [])


@pytest.mark.parametrize("delay, stop, expected", [
    (1e-9, 24e-9, 20.05e-9), (1e-9, 20.1e-9, 20.05e-9), (1e-9, 20.0e-9, 16.05e-9), (0.95e-9, 8e-9, 4.0e-9)])
def test_instant_is_the_last_middle_of_the_low_half(delay, stop, expected):
    assert snapshot.instant(np.linspace(stop - 4.4e-9, stop, 11), delay) == pytest.approx(expected, abs=1e-15)


def test_instant_outside_a_short_window_fails():
    with pytest.raises(BenchError, match="low half"):
        snapshot.instant(np.linspace(19e-9, 20e-9, 11), 1e-9)


def test_take_keeps_nodes_and_currents_and_goes_on_with_the_source():
    taken = snapshot.take(waves(19.6e-9, 24e-9), 1e-9, COILS, [coil()])
    assert taken["time"] == pytest.approx(20.05e-9)
    # the next run's source must rise 0.95 ns in, where this one rises at 21 ns
    assert taken["delay"] == pytest.approx(0.95e-9)
    assert taken["nodes"]["xvco.net3"] == pytest.approx(0.1 + 1e6 * 20.05e-9)
    assert taken["nodes"]["tp"] == pytest.approx(0.6 + 0.3 * np.sin(2 * np.pi * 8e9 * 20.05e-9), abs=1e-4)
    assert set(taken["nodes"]) == {"tp", "vt", "xvco.net3"}
    assert taken["currents"] == {("xcoil", "lseries"): pytest.approx(1e-3 + 1e5 * 20.05e-9)}


def test_take_without_a_coil_current_fails():
    data = waves(19.6e-9, 24e-9)
    del data["l.xcoil.lseries#branch"]
    with pytest.raises(BenchError, match="current"):
        snapshot.take(data, 1e-9, COILS, [coil()])


def test_coil_cell_opens_each_inductor_and_carries_its_current():
    text = snapshot.coil_cell(COILS, "coil_ilfd")
    lines = text.splitlines()
    assert lines[0] == ".subckt coil_ilfd_start a b vss ctl i_lseries=0"
    assert "lseries a lseries_open 3.8n" in lines
    # the source runs from the open end back to the first node, so the inductor carries +i from a
    assert "ilseries_hold lseries_open a pwl(0 {i_lseries} 10f {i_lseries} 20f 0)" in lines
    assert "slseries_close lseries_open mid ctl 0 coil_start_switch" in lines
    assert "rseries mid b 8.426" in lines
    assert lines[-1] == ".ends coil_ilfd_start"


def test_coil_line_and_start_lines():
    taken = snapshot.take(waves(19.6e-9, 24e-9), 1e-9, COILS, [coil()])
    line = snapshot.coil_line(coil(), taken["currents"])
    assert line.startswith("xcoil tp tn vss start_gate coil_vco_start i_lseries=")
    text = snapshot.start_lines(taken, COILS, [coil()], {"vt": 0.61})
    assert ".ic v(vt)=0.610000" in text.splitlines()
    assert "vstart start_gate 0 pwl(0 0 10f 1)" in text
