"""Known-answer tests for the behavioural loop model (model/phase_domain.py and model/*.va)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import phase_domain as loop  # noqa: E402
from spice import SimulationError  # noqa: E402

STUB = ROOT / "tests" / "cases" / "logic_stub.sv"
PERIOD = 4e-9
F_TANK = 8.0e9


def plan():
    """The plan's nominal loop: bands 80 MHz apart about 8 GHz at 0.6 V, 400 MHz/V, 0.375 uA/rad."""
    return {
        "vdd": 1.2, "fref": 250e6,
        "oscillator": {"c0": 0.01421875, "cb": [3.125e-4 * 2 ** i for i in range(4)],
                       "p": [-1.5625e-3, 0.0, 0.0], "amp": 0.8},
        "detector": {"swing": -0.375e-6, "offset": 0.0, "null": 0.0, "hold": 1e-9},
        "filter": {"r": 20e3, "c1": 21e-12, "c2": 0.45e-12, "r3": 2e3, "c3": 0.4e-12},
        "helper": {"pump": 40e-6, "zone": 1e-9, "zone_wide": 1.5e-9},
        "ilfd": {"free": [4.0e9 * (1 + 0.015 * (3.5 - i)) for i in range(8)], "lock": 0.0275 * 4e9, "ratio": 2},
    }


def varactor():
    """The plan's bands on three varactor groups, whose steps sit 0.25 V apart and whose slopes add to
    about 400 MHz/V at 8 GHz where the steps meet."""
    params = plan()
    params["oscillator"] = {"c0": 0.01327, "cb": [3.125e-4 * 2 ** i for i in range(4)], "amp": 0.8,
                            "groups": [[-0.000225, 0.4, 0.1], [-0.00015, 0.65, 0.1], [-0.000075, 0.9, 0.1]]}
    return params


def rising(found, name, start=-1.0, stop=1.0):
    return np.array([t for t, value in found[name] if value == "1" and start <= t < stop])


# tank law

def test_tank_law_by_hand():
    params = plan()
    params["oscillator"] = {"c0": 0.016, "cb": [0.001, 0.002, 0.004, 0.008], "p": [-0.002, 0.0005, -0.0001]}
    # band 5 sets b0 and b2, band 10 b1 and b3; at 0.5 V the tuning terms add -0.001 + 0.000125 - 0.0000125
    assert loop.frequency(params, 5, 0.5) == pytest.approx(1e9 / math.sqrt(0.0201125), rel=1e-12)
    assert loop.frequency(params, 10, 0.5) == pytest.approx(1e9 / math.sqrt(0.0251125), rel=1e-12)


def test_varactor_law_by_hand():
    params = varactor()
    # at 0.65 V the middle group sits on its centre and the outer two 2.5 widths either side
    inverse = 0.01327 + 3.125e-4 * 5 - 0.000225 * math.tanh(2.5) + 0.000075 * math.tanh(2.5)
    assert loop.frequency(params, 5, 0.65) == pytest.approx(1e9 / math.sqrt(inverse), rel=1e-12)
    params["oscillator"]["p"] = [-0.001, 0.0, 0.0]
    assert loop.frequency(params, 5, 0.65) == pytest.approx(1e9 / math.sqrt(inverse - 0.00065), rel=1e-12)


def test_varactor_gain_follows_the_steps():
    params = varactor()
    # K_v = -f^3 / 2 d(1/f^2)/dvt, which at a centre holds that group's a / w plus its neighbours' tails
    vt = 0.65
    slope = sum(height / width / math.cosh((vt - centre) / width) ** 2
                for height, centre, width in params["oscillator"]["groups"])
    expected = -0.5 * (loop.frequency(params, 8, vt) / 1e9) ** 3 * slope * 1e9
    assert loop.gain(params, 8, vt, span=1e-5) == pytest.approx(expected, rel=1e-6)
    assert loop.gain(params, 8, 0.4) > 2 * loop.gain(params, 8, 0.9)
    vt = loop.lock_vt(params, 8)
    assert loop.frequency(params, 8, vt) == pytest.approx(F_TANK, rel=1e-12)


def test_plan_bands_fall_with_code_and_rise_with_vt():
    params = plan()
    middle = [loop.frequency(params, band, 0.6) for band in range(16)]
    assert np.all(np.diff(middle) < 0)
    assert 8.6e9 < middle[0] < 8.8e9 and 7.4e9 < middle[15] < 7.5e9
    assert loop.gain(params, 7, 0.6) == pytest.approx(400e6, rel=0.05)
    vt = loop.lock_vt(params, 8)
    assert loop.frequency(params, 8, vt) == pytest.approx(F_TANK, rel=1e-12)


@pytest.mark.ngspice
@pytest.mark.parametrize("law", [plan, varactor])
def test_tank_law_in_the_deck(tmp_path, law):
    # pumps off, vt held by its own capacitors: the excess grows at f - 32 fref
    params = law()
    for band, vt in ((3, 0.45), (12, 0.9), (8, 0.62)):
        result = loop.run(params, tmp_path / f"band{band}", 60e-9, controls={"band": band}, case={"vc": vt},
                          quiet=True)
        waves = result["waves"]
        at = np.array([10e-9, 50e-9])
        excess = np.interp(at, waves["time"], waves["v(excess)"])
        slope = (excess[1] - excess[0]) / (at[1] - at[0])
        assert slope == pytest.approx(loop.frequency(params, band, vt) - F_TANK, rel=1e-5)


# dividers

@pytest.mark.ngspice
@pytest.mark.parametrize("shift, fb_count", [(0.0, 256), (-250e6, 248)])
def test_dividers_over_64_cycles_of_clk62(tmp_path, shift, fb_count):
    params = plan()
    params["ilfd"]["free"] = [(F_TANK + shift) / 2 + 20e6] * 8
    band = 8
    vt = loop.lock_vt(params, band)
    result = loop.run(params, tmp_path, 1.1e-6, controls={"band": band}, case={"vc": vt, "shift": shift},
                      record=("d_fb", "d_tap_h", "d_tap_o"), quiet=True)
    clock = rising(result["events"], "d_clk62")
    start, stop = clock[1], clock[1 + 64]
    assert stop - start == pytest.approx(64 * 4 * PERIOD, rel=1e-9)
    assert len(rising(result["events"], "d_fb", start, stop)) == fb_count
    assert len(rising(result["events"], "d_tap_h", start, stop)) == fb_count // 4
    # the ILFD locks at half the tank, 20 MHz inside its 110 MHz
    assert len(rising(result["events"], "d_tap_o", start, stop)) == fb_count // 4


# sampled loop

def expm(matrix):
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 4) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for n in range(1, 24):
        term = term @ scaled / n
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def discrete_response(slope, kv, rc, period, hold, start, cycles):
    """Lead in cycles at each instant: a pump of slope A per cycle of lead, held for hold after the
    instant, into R + C1 beside C2, then R3 and C3 to vt, and an oscillator of kv Hz/V."""
    r, c1, c2, r3, c3 = rc["r"], rc["c1"], rc["c2"], rc["r3"], rc["c3"]
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0, 0],
                  [1 / (r * c2), -1 / (r * c2) - 1 / (r3 * c2), 1 / (r3 * c2), 0],
                  [0, 1 / (r3 * c3), -1 / (r3 * c3), 0],
                  [0, 0, kv, 0]])
    b = np.array([0, 1 / c2, 0, 0])
    augmented = np.zeros((5, 5))
    augmented[:4, :4], augmented[:4, 4] = a * hold, b * hold
    during = expm(augmented)
    after = expm(a * (period - hold))
    state = np.array([0, 0, 0, start], dtype=float)
    leads = [start]
    for _ in range(cycles):
        current = slope * state[3] * period / hold
        state = after @ (during[:4, :4] @ state + during[:4, 4] * current)
        leads.append(state[3])
    return np.array(leads)


@pytest.mark.ngspice
def test_step_response_matches_discrete_theory(tmp_path):
    params = plan()
    band, step, cycles = 8, 4e-12, 20
    result = loop.step_response(params, tmp_path, None, band, step, cycles)
    slope = 2 * math.pi * params["detector"]["swing"] * math.cos(2 * math.pi * result["null"])
    theory = discrete_response(slope, result["kv_hz_v"], params["filter"], PERIOD, params["detector"]["hold"],
                               -step * F_TANK, cycles) / -F_TANK
    assert result["errors"][0] == pytest.approx(step, rel=1e-6)
    assert np.max(np.abs(result["errors"] - theory)) < 0.03 * step
    # a factor of two in K_pd moves the response well beyond that
    doubled = discrete_response(2 * slope, result["kv_hz_v"], params["filter"], PERIOD,
                                params["detector"]["hold"], -step * F_TANK, cycles) / -F_TANK
    assert np.max(np.abs(result["errors"] - doubled)) > 0.1 * step


@pytest.mark.ngspice
def test_step_response_is_the_same_far_from_zero_excess(tmp_path):
    # 4096 tank cycles is a whole number of cycles of every divider, so the two loops must agree
    params = plan()
    band = 8
    vt = loop.lock_vt(params, band)
    null = loop.stable_null(params, loop.gain(params, band, vt))
    start = null - 0.03
    cycles = 20
    stop = 0.75 * PERIOD + cycles * PERIOD + PERIOD / 8
    result = loop.run(params, tmp_path, stop, controls={"band": band, "sen": 1}, case={"vc": vt},
                      waves=("v(excess)", "v(excess_1)"), copies=[start, start + 4096.0], quiet=True)
    at = loop.instants(params, cycles + 1)
    near = loop.sampled(result["waves"], "v(excess)", at)
    far = loop.sampled(result["waves"], "v(excess_1)", at) - 4096.0
    assert abs(near[-1] - null) < 0.5 * abs(start - null)
    assert np.max(np.abs(far - near)) < 1e-4


def test_stable_null_follows_the_gain_signs():
    params = plan()
    assert loop.stable_null(params, 400e6) == pytest.approx(0.0)
    assert loop.stable_null(params, -400e6) == pytest.approx(0.5)
    params["detector"].update(swing=0.375e-6, offset=0.1875e-6, null=0.2)
    # offset + swing sin(2 pi (x - null)) = 0 where sin = -1/2, falling for a positive K_v
    assert loop.stable_null(params, 400e6) == pytest.approx((0.2 + (math.pi + math.pi / 6) / (2 * math.pi)) % 1)
    assert loop.kpd(params) == pytest.approx(0.375e-6 * math.sqrt(0.75))
    params["detector"]["offset"] = 0.5e-6
    with pytest.raises(loop.ModelError):
        loop.stable_null(params, 400e6)


# helper

def helper_pulses(tmp_path, late, wide, hen=1):
    """Pump pulses with fb a fixed time late of ck's rising edges (at T/4 + k T).

    The flops leave reset at the first edge that the offset puts first, just after ck's first edge
    for an early fb, since a PFD that sees ck first takes an early fb for one late by T minus the offset.
    """
    params = plan()
    band = 8
    vt = loop.lock_vt(params, band)
    case = {"vc": vt, "fb_state": -late * F_TANK}
    enable = hen if late > 0 or not hen else [(0.0, 0), (0.3 * PERIOD, 1)]
    controls = {"band": band, "hen": enable, "wide": wide}
    result = loop.run(params, tmp_path, 6 * PERIOD, controls=controls, case=case,
                      record=("d_pump_up", "d_pump_dn", "d_fb", "d_ck"), quiet=True)
    found = result["events"]
    widths = {}
    for name in ("d_pump_up", "d_pump_dn"):
        rises, falls = rising(found, name), np.array([t for t, value in found[name] if value == "0" and t > 0])
        widths[name] = falls[:len(rises)] - rises[:len(falls)]
    return widths, found


@pytest.mark.ngspice
@pytest.mark.parametrize("late, wide", [(0.5e-9, 0), (-0.5e-9, 0), (1.3e-9, 1), (-1.3e-9, 1)])
def test_dead_zone_keeps_the_pump_off_inside(tmp_path, late, wide):
    widths, found = helper_pulses(tmp_path, late, wide)
    ck, fb = rising(found, "d_ck"), rising(found, "d_fb")
    assert fb[1] - ck[np.argmin(np.abs(ck - fb[1]))] == pytest.approx(late, abs=20e-12)
    assert len(widths["d_pump_up"]) == 0 and len(widths["d_pump_dn"]) == 0


@pytest.mark.ngspice
@pytest.mark.parametrize("late, name", [(1.3e-9, "d_pump_up"), (-1.3e-9, "d_pump_dn"), (1.7e-9, "d_pump_up")])
def test_dead_zone_lets_the_pump_act_outside(tmp_path, late, name):
    widths, _ = helper_pulses(tmp_path, late, 0)
    other = "d_pump_dn" if name == "d_pump_up" else "d_pump_up"
    assert len(widths[name]) >= 4
    # the pump acts for the part of the offset outside the 1 ns zone, and the other side only for the
    # flops' reset, which both sides share
    assert np.median(widths[name]) == pytest.approx(abs(late) - 1e-9, abs=40e-12)
    assert np.all(widths[other] < 50e-12)


@pytest.mark.ngspice
def test_helper_is_off_while_hen_is_low(tmp_path):
    widths, _ = helper_pulses(tmp_path, 1.7e-9, 0, hen=0)
    assert len(widths["d_pump_up"]) == 0 and len(widths["d_pump_dn"]) == 0


# ILFD

@pytest.mark.ngspice
@pytest.mark.parametrize("lock", [110e6, 40e6])
def test_adler_locks_inside_its_range_and_beats_outside(tmp_path, lock):
    params = plan()
    params["ilfd"]["free"] = [4.05e9] * 8
    params["ilfd"]["lock"] = lock
    band = 8
    vt = loop.lock_vt(params, band)
    result = loop.run(params, tmp_path, 1.0e-6, controls={"band": band}, case={"vc": vt}, quiet=True)
    waves = result["waves"]
    at = np.array([0.5e-6, 1.0e-6 - 1e-12])
    psi = np.interp(at, waves["time"], waves["v(psi)"])
    if lock > 50e6:
        expected = math.asin(50e6 / lock) / (2 * math.pi)
        assert psi[1] == pytest.approx(expected, abs=1e-4)
        assert abs(psi[1] - psi[0]) < 1e-5
    else:
        # the mean beat is sqrt(50^2 - 40^2) = 30 MHz, and the phase moves less than a cycle about it
        assert (psi[1] - psi[0]) / (at[1] - at[0]) == pytest.approx(30e6, abs=2.5e6)


# logic through d_cosim

@pytest.mark.ngspice
def test_cold_start_with_the_stand_in_logic(tmp_path):
    params = plan()
    result = loop.cold_start(params, tmp_path, stop=6e-6, logic=STUB)
    events = result["events"]
    # the stand-in's band and code show that every bit of the output vector lands where it should
    assert events["b"][-1][1] == 8 and events["k"][-1][1] == 3
    assert [value for _, value in events["pre"]] == [0, 1, 0]
    assert events["hen"][-1] == (events["pre"][-1][0], 1)
    # and its lock, from a count of 256 fb edges over 64 cycles of clk62, that the inputs carry
    assert result["lock_time"] is not None and 2e-6 < result["lock_time"] < 6e-6
    assert result["waves"]["v(vt)"][-1] == pytest.approx(loop.lock_vt(params, 8), abs=2e-3)


# inputs and failures

def test_missing_parameters_raise():
    params = plan()
    del params["detector"]["hold"]
    with pytest.raises(loop.ModelError, match="detector.hold"):
        loop.check(params)
    params = plan()
    params["oscillator"]["cb"] = [0.0] * 3
    with pytest.raises(loop.ModelError):
        loop.check(params)
    params = plan()
    del params["oscillator"]["p"]
    with pytest.raises(loop.ModelError, match="tuning"):
        loop.check(params)


@pytest.mark.parametrize("groups", [
    [[-0.0003, 0.4, 0.1]] * 4,
    [[-0.0003, 0.4]],
    [[-0.0003, 0.4, 0.0]],
    [[-0.0003, 0.4, -0.1]],
])
def test_garbled_varactor_groups_raise(groups):
    params = varactor()
    params["oscillator"]["groups"] = groups
    with pytest.raises(loop.ModelError, match="groups"):
        loop.check(params)


def test_missing_osdi_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "BUILD", tmp_path)
    with pytest.raises(loop.ModelError, match="make models"):
        loop.run(plan(), tmp_path / "run", 10e-9, controls={"band": 8})


@pytest.mark.ngspice
def test_failed_ngspice_run_raises(tmp_path):
    params = plan()
    params["filter"]["r"] = -1.0
    with pytest.raises(SimulationError):
        loop.run(params, tmp_path, 10e-9, controls={"band": 8}, quiet=True)


def test_missing_logic_raises(tmp_path):
    with pytest.raises(loop.ModelError, match="missing"):
        loop.run(plan(), tmp_path, 10e-9, logic=tmp_path / "absent.sv", quiet=True)


def test_garbled_results_raise(tmp_path):
    waves = tmp_path / "waves.txt"
    waves.write_text("time v(excess)\n0 1 2\n")
    with pytest.raises(SimulationError):
        loop.read_waves(waves)
    with pytest.raises(SimulationError):
        loop.events(tmp_path / "absent.vcd")
    vcd = tmp_path / "events.vcd"
    vcd.write_text("$var wire 1 ! d_b0 $end\n#10\n1!\n")
    with pytest.raises(SimulationError, match="timescale"):
        loop.events(vcd)
    vcd.write_text("$timescale 1 fs $end\n$var wire 1 ! d_b0 $end\n#10\n1!\n")
    with pytest.raises(SimulationError, match="d_b1"):
        loop.word(loop.events(vcd), ["d_b1", "d_b0"])


def test_word_reads_buses_most_significant_first(tmp_path):
    vcd = tmp_path / "events.vcd"
    vcd.write_text("$timescale 1 ps $end\n$var wire 1 ! d_b1 $end\n$var wire 1 \" d_b0 $end\n"
                   "#0\n0!\n0\"\n#5\n1!\n#9\n1\"\nx!\n")
    assert loop.word(loop.events(vcd), ["d_b1", "d_b0"]) == [(0.0, 0), (5e-12, 2), (9e-12, None)]


def test_sampled_needs_a_point_at_each_instant():
    waves = {"time": np.array([0.0, 1e-9, 2e-9]), "v(excess)": np.array([0.0, 1.0, 2.0])}
    assert list(loop.sampled(waves, "v(excess)", np.array([1e-9, 2e-9]))) == [1.0, 2.0]
    with pytest.raises(SimulationError):
        loop.sampled(waves, "v(excess)", np.array([1.5e-9]))


def test_reference_stops_after_its_last_instant():
    text = loop.reference_events(PERIOD, 0.75 * PERIOD, 3, 1e-9, 1.5e-9, 40e-9)
    rows = [line.split() for line in text.splitlines()]
    ck = [(float(row[0]), row[1]) for row in rows]
    falls = [t for (t, level), (_, before) in zip(ck[1:], ck[:-1]) if level == "0s" and before == "1s"]
    assert falls == pytest.approx([0.75 * PERIOD + k * PERIOD for k in range(4)], abs=1e-18)
    assert rows[-1][1:] == ["0s", "0s", "0s"]
