"""Known-answer tests for the ILFD bench's kicked starts, core power, current spread and bank supply copy."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ilfd  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import BenchError  # noqa: E402

TIME = np.arange(0.0, 15e-9, 1e-12)
START, STOP = 12e-9, 15e-9 - 1e-12


def drains(difference, common=0.7):
    return common + difference / 2, common - difference / 2


# kicked start verdicts

def test_oscillating_start():
    dp, dn = drains(0.3 * np.sin(2 * np.pi * 4.0e9 * TIME))
    result = ilfd.start_verdict(TIME, dp, dn, START, STOP)
    assert result["verdict"] == "oscillates"
    assert result["swing"] == pytest.approx(0.3, rel=1e-3)
    assert result["frequency"] == pytest.approx(4.0e9, rel=1e-3)
    assert abs(result["split"]) < 1e-3


def test_latched_start_either_way():
    for sign in (+1, -1):
        dp, dn = drains(sign * 1.18 + 0.01 * np.sin(2 * np.pi * 4e9 * TIME))
        result = ilfd.start_verdict(TIME, dp, dn, START, STOP)
        assert result["verdict"] == "latched"
        assert result["split"] == pytest.approx(sign * 1.18, rel=1e-3)


def test_relaxing_start():
    dp, dn = drains(0.4 * np.sign(np.sin(2 * np.pi * 0.7e9 * TIME + 0.3)))
    result = ilfd.start_verdict(TIME, dp, dn, START, STOP)
    assert result["verdict"] == "relaxing"
    assert result["frequency"] < 3.0e9


def test_dead_start():
    dp, dn = drains(0.02 * np.sin(2 * np.pi * 4e9 * TIME) + 0.05)
    assert ilfd.start_verdict(TIME, dp, dn, START, STOP)["verdict"] == "dead"


def test_start_off_the_tank_is_no_oscillation():
    dp, dn = drains(0.3 * np.sin(2 * np.pi * 7.0e9 * TIME))
    assert ilfd.start_verdict(TIME, dp, dn, START, STOP)["verdict"] == "off the tank"


def test_start_garbled_or_short_trace_fails():
    dp, dn = drains(0.3 * np.sin(2 * np.pi * 4e9 * TIME))
    broken = dp.copy()
    broken[-5] = np.nan
    with pytest.raises(MeasureError):
        ilfd.start_verdict(TIME, broken, dn, START, STOP)
    with pytest.raises(MeasureError):
        ilfd.start_verdict(TIME[:5000], dp[:5000], dn[:5000], START, STOP)
    with pytest.raises(MeasureError):
        ilfd.start_verdict(TIME, dp[:-1], dn, START, STOP)


# common mode

STEP = ilfd.COMMON_STEP


def ringing(rate_per_ns, amplitude=0.1, difference=None):
    time = np.arange(0.0, STEP, 1e-12)
    common = 0.7 + amplitude * rate_per_ns ** (time / 1e-9) * np.sin(2 * np.pi * 7.0e9 * time)
    diff = np.zeros_like(time) if difference is None else difference(time)
    return time, common + diff / 2, common - diff / 2


def test_decaying_common_mode():
    time, dp, dn = ringing(0.1)
    result = ilfd.common_mode_step(time, dp, dn, 0.0, time[-1])
    assert result["growth"] == pytest.approx(0.1, rel=0.1)
    assert not result["bound"]
    assert result["onset"] is None
    assert result["diff_swing"] < 1e-12


def test_growing_common_mode():
    time, dp, dn = ringing(1.7, amplitude=0.03)
    result = ilfd.common_mode_step(time, dp, dn, 0.0, time[-1])
    assert result["growth"] == pytest.approx(1.7, rel=0.05)


def test_common_mode_under_the_floor_is_a_bound():
    time, dp, dn = ringing(0.001, amplitude=0.3)
    result = ilfd.common_mode_step(time, dp, dn, 0.0, time[-1])
    assert result["bound"]
    assert result["growth"] > 0.001


def test_worst_common_mode_both_orders():
    grows, decays = {"growth": 1.7}, {"growth": 0.1}
    assert ilfd.worst_common_mode({2: grows, 5: decays}) == 2
    assert ilfd.worst_common_mode({2: decays, 5: grows}) == 5
    with pytest.raises(BenchError):
        ilfd.worst_common_mode({})


def test_differential_onset_moves_the_late_window():
    onset = 1.2e-9
    time, dp, dn = ringing(0.1, difference=lambda t: np.where(t > onset, 0.05, 0.0) * np.sin(2 * np.pi * 4e9 * t))
    result = ilfd.common_mode_step(time, dp, dn, 0.0, time[-1])
    assert result["onset"] == pytest.approx(onset, abs=0.1e-9)
    assert result["growth"] == pytest.approx(0.1, rel=0.15)


def test_early_differential_onset_cannot_be_judged():
    time, dp, dn = ringing(0.1, difference=lambda t: 0.05 * np.sin(2 * np.pi * 4e9 * t))
    with pytest.raises(MeasureError):
        ilfd.common_mode_step(time, dp, dn, 0.0, time[-1])


def test_common_mode_too_small_a_kick_fails():
    time, dp, dn = ringing(0.1, amplitude=0.005)
    with pytest.raises(MeasureError):
        ilfd.common_mode_step(time, dp, dn, 0.0, time[-1])


# power and phase at the output frequency

PTIME = np.arange(0.0, 3e-9, 1e-12)
OMEGA = 2 * np.pi * 4.0e9


def test_delivered_power_known_answer():
    # 0.2 V across the drain, 1 mA into it in antiphase: the device delivers 0.5 * 0.2 * 1e-3 = 100 uW
    voltage = 0.2 * np.cos(OMEGA * PTIME)
    current = -1e-3 * np.cos(OMEGA * PTIME)
    assert ilfd.delivered_power(PTIME, voltage, current, 4.0e9, 0.0, PTIME[-1]) == pytest.approx(100e-6, rel=1e-3)
    # the same current in phase absorbs it
    assert ilfd.delivered_power(PTIME, voltage, -current, 4.0e9, 0.0, PTIME[-1]) == pytest.approx(-100e-6, rel=1e-3)
    # at 60 degrees only half
    shifted = -1e-3 * np.cos(OMEGA * PTIME - np.pi / 3)
    assert ilfd.delivered_power(PTIME, voltage, shifted, 4.0e9, 0.0, PTIME[-1]) == pytest.approx(50e-6, rel=1e-3)


def test_phase_against_known_answer_and_sign():
    reference = 0.2 * np.sin(OMEGA * PTIME)
    lagging = 0.3 * np.sin(OMEGA * PTIME - np.radians(170))
    leading = 0.3 * np.sin(OMEGA * PTIME + np.radians(9.9))
    degrees, ratio = ilfd.phase_against(PTIME, lagging, reference, 4.0e9, 0.0, PTIME[-1])
    assert degrees == pytest.approx(-170, abs=0.1)
    assert ratio == pytest.approx(1.5, rel=1e-3)
    degrees, _ = ilfd.phase_against(PTIME, leading, reference, 4.0e9, 0.0, PTIME[-1])
    assert degrees == pytest.approx(9.9, abs=0.1)
    degrees, ratio = ilfd.phase_against(PTIME, reference, leading, 4.0e9, 0.0, PTIME[-1])
    assert degrees == pytest.approx(-9.9, abs=0.1)
    assert ratio == pytest.approx(1 / 1.5, rel=1e-3)


def core_waves():
    vdp = 0.6 + 0.2 * np.sin(OMEGA * PTIME)
    vdn = 0.6 - 0.2 * np.sin(OMEGA * PTIME)
    waves = {"time": PTIME, "v(dp)": vdp, "v(dn)": vdn, "v(gp)": 0.6 - 0.3 * np.sin(OMEGA * PTIME)}
    # pMOS: ids out of the drain, in phase with the drain voltage, so it delivers 50 uW a side
    waves[ilfd.channel_vector("m1")] = 1e-3 + 0.5e-3 * np.sin(OMEGA * PTIME)
    waves[ilfd.channel_vector("m2")] = 1e-3 - 0.5e-3 * np.sin(OMEGA * PTIME)
    # nMOS: ids into the drain, in phase with the drain voltage, so it absorbs 20 uW a side
    waves[ilfd.channel_vector("m3")] = 1e-3 + 0.2e-3 * np.sin(OMEGA * PTIME)
    waves[ilfd.channel_vector("m4")] = 1e-3 - 0.2e-3 * np.sin(OMEGA * PTIME)
    return waves


def test_core_power_signs_and_phase():
    result = ilfd.core_power(core_waves(), PTIME[-1])
    assert result["pmos"] == pytest.approx(100e-6, rel=1e-3)
    assert result["pair"] == pytest.approx(-40e-6, rel=1e-3)
    assert abs(result["gp_dp_deg"]) == pytest.approx(180, abs=0.1)
    assert result["gp_dp_ratio"] == pytest.approx(1.5, rel=1e-3)


def test_core_power_missing_vector_fails():
    waves = core_waves()
    del waves[ilfd.channel_vector("m3")]
    with pytest.raises(MeasureError):
        ilfd.core_power(waves, PTIME[-1])


def test_channel_vector_names():
    assert ilfd.channel_vector("m1") == "@n.xilfd.xm1.nsg13_lv_pmos[ids]"
    assert ilfd.channel_vector("m4") == "@n.xilfd.xm4.nsg13_lv_nmos[ids]"


# current spread

def test_current_spread_known_answer():
    assert ilfd.current_spread([2.0e-3, 2.2e-3, 1.8e-3]) == pytest.approx(20.0)
    assert ilfd.current_spread([1.8e-3, 2.2e-3]) == pytest.approx(ilfd.current_spread([2.2e-3, 1.8e-3]))


def test_current_spread_garbled_fails():
    for currents in ([], [2e-3], [2e-3, float("nan")], [-1e-3, -2e-3]):
        with pytest.raises(BenchError):
            ilfd.current_spread(currents)


def test_supply_current_missing_fails():
    with pytest.raises(MeasureError):
        ilfd.supply_current({"time": PTIME}, PTIME[-1])
    waves = {"time": PTIME, "i(vddilfd)": np.full_like(PTIME, -2.5e-3)}
    assert ilfd.supply_current(waves, PTIME[-1]) == pytest.approx(2.5e-3)


# bank inverters on their own supply

NETLIST = """* netlist
.subckt other a b
XM1 a k0 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
.subckt ilfd vdd vss vbn inj k0 k1 k2 gp gn dp dn
XM1 dp gp vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 m=1
XM10 k0b k0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM11 k0b k0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM9 k0p k0 k0n vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XM13 k1b k1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMR1 r r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM16 k2b k2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR10 vdd vigb vss rppd w=0.5u l=38.4u m=1 b=0
.ends
"""


def test_banked_copy_moves_exactly_the_inverter_pmos():
    text, moved = ilfd.banked_copy(NETLIST)
    assert moved == ["XM10", "XM13", "XM16"]
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "ilfd_banked", "vdd", "vss", "vbn", "inj", "k0", "k1", "k2", "gp", "gn",
                                "dp", "dn", "vddk"]
    original = NETLIST.split(".subckt ilfd ")[1].splitlines()[1:]
    assert len(lines) - 1 == len([line for line in original if line.strip()])
    for before, after in zip(original, lines[1:]):
        name = before.split()[0]
        if name in moved:
            words = before.split()
            words[3:5] = ["vddk", "vddk"]
            assert after.split() == words
        else:
            assert after == before
    assert "XM1 a k0" not in text


def test_banked_copy_fails_without_the_cell_or_inverters():
    with pytest.raises(BenchError):
        ilfd.banked_copy(NETLIST.replace("subckt ilfd ", "subckt ilfdx "))
    with pytest.raises(BenchError):
        ilfd.banked_copy(NETLIST.replace("XM16 k2b k2 vdd vdd sg13_lv_pmos", "XM16 k2b k2 vdd vdd sg13_lv_nmos"))


def test_path_shares():
    shares = ilfd.path_shares(1.0, {"core": 0.2, "bank": 0.95})
    assert shares == {"core": pytest.approx(0.8), "bank": pytest.approx(0.05)}
    with pytest.raises(BenchError):
        ilfd.path_shares(0.0, {"core": 0.2})
