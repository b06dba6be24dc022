"""Loop bench start-up: refbuf's settled start and the ngspice runner."""

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import reference  # noqa: E402
import spice  # noqa: E402

RISE = 100e-9


def settled_corner(slope=15e6, level=0.2):
    """A coupling node that ramps at slope V/s through the low half-cycle before a rising edge at RISE."""
    time = np.linspace(RISE - reference.T_REF, RISE, 801)
    return SimpleNamespace(reference_state={"rise": RISE, "time": time,
                                            "levels": {"g1": level + slope * (time - RISE)}})


def held_level(text):
    match = re.search(r"^vrefhold0 refhold0 0 (\S+)$", text, re.MULTILINE)
    assert match, text
    return float(match.group(1))


def test_held_level_is_the_settled_level_at_the_release_phase():
    # released 0.7 ns into a run whose source rises at 1 ns: 0.3 ns before the edge
    text = reference.reference_start(settled_corner(), 1e-9, "xtop.xrefbuf")
    assert held_level(text) == pytest.approx(0.2 - 15e6 * 0.3e-9, abs=1e-6)
    assert "srefhold0 xtop.xrefbuf.g1 refhold0 refhold_gate 0 refhold_switch" in text


def test_later_edge_holds_an_earlier_phase():
    corner = settled_corner()
    early = held_level(reference.reference_start(corner, 0.9e-9, "x"))
    late = held_level(reference.reference_start(corner, 1.1e-9, "x"))
    assert late - early == pytest.approx(-15e6 * 0.2e-9, abs=1e-6)


@pytest.mark.parametrize("delay", [0.5e-9, reference.REFERENCE_HOLD, 2.5e-9])
def test_delay_without_a_low_half_before_the_edge_fails(delay):
    with pytest.raises(reference.BenchError, match="delay"):
        reference.reference_start(settled_corner(), delay, "x")


def test_no_settled_state_adds_nothing():
    assert reference.reference_start(SimpleNamespace(reference_state={}), 1e-9, "x") == ""


@pytest.mark.ngspice
def test_runner_logs_cpu_time(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\nquit\n.endc\n.end\n"
    spice.ngspice(tmp_path, "divider", deck)
    log = (tmp_path / "divider.log").read_text()
    assert re.search(r"v\(b\) = 5\.0+e-01", log)
    assert re.search(r"^CPU time of this run \(s\): \d+\.\d$", log, re.MULTILINE)
    assert str(tmp_path / "divider.sp") in spice.CPU_SECONDS


@pytest.mark.ngspice
def test_runner_fails_on_an_ngspice_error(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a b 1k\nxmissing b 0 nosuchcell\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.ngspice(tmp_path, "broken", deck)


@pytest.mark.ngspice
def test_operating_point_reads_each_node(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\nr3 b c 1k\nc1 c 0 1p\n"
    levels = spice.operating_point(tmp_path, "divider", deck, ["b", "c", "a"])
    assert levels == pytest.approx({"b": 0.75, "c": 0.75, "a": 1.0}, abs=1e-6)


@pytest.mark.ngspice
def test_operating_point_without_a_node_fails(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"
    with pytest.raises(spice.SimulationError):
        spice.operating_point(tmp_path, "divider", deck, ["b", "nowhere"])


def test_process_family_follows_the_mos_corner():
    header = "* slow_bcs\n.lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_bcs\n"
    assert spice.process_family(header) == "slow"
    assert spice.process_family(header.replace("mos_ss", "mos_ff")) == "fast"
    assert spice.process_family(header.replace("mos_ss", "mos_tt")) == "typ"


def test_process_family_fails_without_a_known_mos_corner():
    with pytest.raises(spice.BenchError):
        spice.process_family("* nokit\n.lib /kit/cornerRES.lib res_bcs\n")
    with pytest.raises(spice.BenchError):
        spice.process_family(".lib /kit/cornerMOSlv.lib mos_sf\n")
