"""Logic bench: status decoding, case verdicts on made-up events, and its event files."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from spice import SimulationError  # noqa: E402

US = 1e-6
FAULT = logic.FAULT_AT


def record(status, b=((0.0, 8),), k=((0.0, 3),), wide=((0.0, 0), (15 * US, 1)), slip=((0.0, 0),),
           clk62=((0.0, 0),), registers=None, end=40 * US, vt_end=0.6, fb_offsets=None):
    found = {"band": 0x88, "code": 0x33, "edges": 0xD2, "state": 0x46}
    found.update(registers or {})
    return logic.Record(status=list(status), b=list(b), k=list(k), wide=list(wide), slip=list(slip),
                        clk62=list(clk62), registers=found, end=end, vt_end=vt_end, fb_offsets=fb_offsets)


COLD = {"band": 8, "code": 3, "codes": [2, 3, 4, 5]}


# status byte

def test_flags_name_each_bit():
    assert logic.flags(0x01) == {"lock": True, "lol": False, "cal_err": False, "band_err": False,
                                 "harmonic": False, "division": False, "watchdog": False}
    decoded = logic.flags(0x36)
    assert [name for name, high in decoded.items() if high] == ["lol", "cal_err", "harmonic", "division"]
    assert [name for name, high in logic.flags(0x42).items() if high] == ["lol", "watchdog"]
    assert [name for name, high in logic.flags(0x08).items() if high] == ["band_err"]


@pytest.mark.parametrize("byte", [None, 0x80, 0x100, -1])
def test_flags_refuse_a_byte_that_cannot_be_status(byte):
    with pytest.raises(ValueError):
        logic.flags(byte)


def test_level_and_first_follow_the_events():
    sequence = [(0.0, 0), (2 * US, 5), (3 * US, 1)]
    assert logic.level(sequence, 1 * US) == 0
    assert logic.level(sequence, 2 * US) == 5
    assert logic.level(sequence, 9 * US) == 1
    assert logic.first(sequence, lambda v: v & 1, 0.0) == 2 * US
    assert logic.first(sequence, lambda v: v & 1, 2.5 * US) == 2.5 * US
    assert logic.first(sequence, lambda v: v & 8, 2.5 * US) is None


def test_centre_code_takes_the_lower_middle_in_any_order():
    assert logic.centre_code([2, 3, 4, 5]) == 3
    assert logic.centre_code([5, 4, 3, 2]) == 3
    assert logic.centre_code([4, 3, 2]) == 3
    assert logic.centre_code([6, 5]) == 5


# the plan's loop

def test_plan_puts_band_8_nearest_and_codes_2_to_5_locking():
    params = logic.plan()
    vmid = params["vdd"] / 2
    assert logic.nearest_band(params) == 8
    assert logic.model.frequency(params, 8, vmid) == pytest.approx(8.004e9, abs=1e3)
    assert logic.model.gain(params, 8, vmid) == pytest.approx(400e6, rel=1e-3)
    step = logic.model.frequency(params, 8, vmid) - logic.model.frequency(params, 9, vmid)
    assert step == pytest.approx(80e6, rel=0.03)
    assert logic.model.frequency(params, 0, vmid) > logic.model.frequency(params, 15, vmid)
    assert logic.locking_codes(params) == [2, 3, 4, 5]


def test_boundary_shift_puts_target_halfway():
    params = logic.plan()
    shift = logic.boundary_shift(params)
    vmid = params["vdd"] / 2
    upper = logic.model.frequency(params, 8, vmid, shift) - logic.TARGET
    lower = logic.TARGET - logic.model.frequency(params, 9, vmid, shift)
    assert upper == pytest.approx(lower, abs=1e3)
    assert upper > 30e6


def test_drift_points_end_on_the_side_fb_locked():
    for start in (1.04e-9, -1.04e-9):
        points = logic.drift_points(start)
        side = 1 if start > 0 else -1
        # a lead of c tank cycles moves fb c / f earlier
        offsets = [start - cycles / logic.TARGET for _, cycles in points]
        assert offsets == pytest.approx([start, side * logic.FB_INSIDE, side * logic.FB_TARGET], abs=1e-15)


def test_fb_offset_against_ck():
    ck = logic.ck_rises(10 * US, 10.01 * US)[0]
    assert logic.fb_offset([(0.0, 0), (ck + 1.1e-9, 1)], 10 * US) == pytest.approx(1.1e-9)
    assert logic.fb_offset([(0.0, 0), (ck - 0.9e-9, 1)], 9.99 * US) == pytest.approx(-0.9e-9)
    with pytest.raises(SimulationError):
        logic.fb_offset([(0.0, 0)], 10 * US)


# verdicts on made-up events

def test_cold_start_passes_and_misses():
    assert logic.verdict_cold(record([(0.0, 0), (36.2 * US, 0x01)]), COLD) == []

    late = logic.verdict_cold(record([(0.0, 0), (40.5 * US, 0x01)], end=41 * US), COLD)
    assert late == ["lock at 40.50 us, after 40 us"]
    assert logic.verdict_cold(record([(0.0, 0)], registers={"state": 0x03}), COLD) == [
        "no lock", "state 3, not 6"]

    flagged = logic.verdict_cold(record([(0.0, 0), (20 * US, 0x08), (36.2 * US, 0x01)]), COLD)
    assert flagged == ["flags band_err"]

    other = logic.verdict_cold(record([(0.0, 0), (36.2 * US, 0x01)], b=[(0.0, 9)], registers={"band": 0x98}), COLD)
    assert other == ["band 9 (register 9), not 8"]
    code = logic.verdict_cold(record([(0.0, 0), (36.2 * US, 0x01)], k=[(0.0, 4)], registers={"code": 0x43}), COLD)
    assert code == ["code 4 (register 4), not 3"]
    edges = logic.verdict_cold(record([(0.0, 0), (36.2 * US, 0x01)], registers={"edges": 0x52}), COLD)
    assert edges == ["edges register 0x52, not codes 2 to 5"]


def test_unknown_status_is_a_miss():
    assert logic.verdict_cold(record([(0.0, 0), (30 * US, None), (36.2 * US, 0x01)]), COLD) == [
        "status unknown at 30.000 us"]


def test_boundary_case_checks_band_and_vt():
    expect = {"bands": (8, 9)}
    assert logic.verdict_boundary(record([(0.0, 0), (36.2 * US, 0x01)], b=[(0.0, 9)]), expect) == []
    assert logic.verdict_boundary(record([(0.0, 0), (36.2 * US, 0x01)], b=[(0.0, 7)]), expect) == [
        "band 7, not 8 or 9"]
    assert logic.verdict_boundary(record([(0.0, 0), (36.2 * US, 0x01)], vt_end=0.95), expect) == [
        "vt 0.95 V at the end, outside 0.3 to 0.9 V"]
    assert logic.verdict_boundary(record([(0.0, 0), (36.2 * US, 0x01)], vt_end=0.25), expect) == [
        "vt 0.25 V at the end, outside 0.3 to 0.9 V"]


def loss(status, flag, within=None):
    expect = {} if within is None else {"within": within}
    return logic.verdict_loss(record(status, end=47 * US), expect, flag)


def test_harmonic_and_division_faults_need_their_own_bit():
    locked = [(0.0, 0), (36.2 * US, 0x01)]
    assert loss(locked + [(40.4 * US, 0x36)], "harmonic") == []
    assert loss(locked + [(40.4 * US, 0x26)], "harmonic") == ["no harmonic"]
    assert loss(locked + [(40.4 * US, 0x26)], "division") == []
    assert loss(locked + [(40.4 * US, 0x16)], "division") == ["no division"]
    assert loss(locked + [(40.4 * US, 0x21)], "division") == ["no lol", "lock still high at the end"]
    assert loss([(0.0, 0), (40.4 * US, 0x26)], "division") == ["not locked at 38.0 us"]


def test_slip_must_drop_lock_within_two_windows():
    window = logic.CHECK_WINDOW
    locked = [(0.0, 0), (36.2 * US, 0x01)]
    assert loss(locked + [(FAULT + 1.5 * window, 0x02)], None, 2 * window) == []
    late = loss(locked + [(FAULT + 2.1 * window, 0x02)], None, 2 * window)
    assert late == [f"lol {2.1 * window * 1e6:.2f} us after the fault"]


def test_calibration_error_without_lock():
    halted = {"state": 0x07}
    assert logic.verdict_calibration(record([(0.0, 0), (31 * US, 0x04)], registers=halted), {}) == []
    assert logic.verdict_calibration(record([(0.0, 0), (31 * US, 0x08)], registers=halted), {}) == ["no cal_err"]
    assert logic.verdict_calibration(record([(0.0, 0), (36.2 * US, 0x01)]), {}) == [
        "no cal_err", "lock at 36.20 us", "state 6, not 7"]


def test_stopped_reference_reads_watchdog_and_lol():
    status = [(0.0, 0), (36.2 * US, 0x01), (38.2 * US, 0x42)]
    clock = [(0.0, 0), (37.99 * US, 1)]
    assert logic.verdict_reference(record(status, clk62=clock, end=39 * US), {}) == []
    assert logic.verdict_reference(record(status[:2] + [(38.2 * US, 0x43)], clk62=clock, end=39 * US), {}) == [
        "lock high with the reference stopped"]
    assert logic.verdict_reference(record(status[:2] + [(38.2 * US, 0x02)], clk62=clock, end=39 * US), {}) == [
        "watchdog low with the reference stopped"]
    running = clock + [(38.5 * US, 0)]
    assert logic.verdict_reference(record(status, clk62=running, end=39 * US), {}) == [
        "clk62 still running at 38.500 us"]


def test_drift_keeps_lock_and_slip_low():
    locked = [(0.0, 0), (36.2 * US, 0x01)]
    offsets = [1.04e-9, 0.85e-9, 1.25e-9]
    assert logic.verdict_drift(record(locked, end=48 * US, fb_offsets=offsets), {}) == []
    assert logic.verdict_drift(record(locked, end=48 * US, fb_offsets=[-1.04e-9, -0.85e-9, -1.25e-9]), {}) == []
    slipped = record(locked, slip=[(0.0, 0), (44 * US, 1), (44.1 * US, 0)], end=48 * US, fb_offsets=offsets)
    assert logic.verdict_drift(slipped, {}) == ["slip"]
    dropped = logic.verdict_drift(record(locked + [(44 * US, 0x02)], end=48 * US, fb_offsets=offsets), {})
    assert dropped == ["lock fell at 44.000 us", "lol"]
    short = logic.verdict_drift(record(locked, end=48 * US, fb_offsets=[1.04e-9, 0.85e-9, 0.95e-9]), {})
    assert short == ["fb 0.950 ns from ck after the drift, not between T_ref/4 and 3 T_ref/8"]
    outside = logic.verdict_drift(record(locked, end=48 * US, fb_offsets=[1.04e-9, 1.1e-9, 1.25e-9]), {})
    assert outside == ["fb 1.100 ns from ck before the drift, not inside T_ref/4"]


def test_registers_are_read_in_the_middle_of_each_read():
    schedule = logic.read_schedule(40 * US)
    rdata = [(0.0, 0x01)]
    for index, (t, _, address) in enumerate(schedule):
        rdata += [(t + 1e-9, 0x10 + address), (t + logic.READ_CYCLES * logic.CLK62 + 1e-9, 0x01)]
    found = logic.registers(rdata, schedule)
    assert found == {name: 0x10 + address for name, address in logic.READS.items()}
    with pytest.raises(ValueError):
        logic.registers([(0.0, 0x01), (schedule[2][0], None)], schedule)


# event files

VCD = """$timescale 1 fs $end
$var wire 1 ! o_rdata0 $end
$var wire 1 " d_slip $end
$enddefinitions $end
#0
0!
0"
#36000000000
1!
"""


def test_event_file_is_read(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD)
    found = logic.events_file(path)
    assert found["o_rdata0"] == [(0.0, "0"), (36e-6, "1")]
    assert logic.signal(found, "slip") == [(0.0, 0)]


def test_missing_event_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        logic.events_file(tmp_path / "events.vcd")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("$timescale 1 fs $end\n", ""),
    lambda text: text.replace("#36000000000", "#36e9"),
    lambda text: text.replace("1 fs", "1 ys"),
])
def test_garbled_event_file_fails(tmp_path, garble):
    path = tmp_path / "events.vcd"
    path.write_text(garble(VCD))
    with pytest.raises(SimulationError):
        logic.events_file(path)


def test_missing_signal_fails(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD)
    found = logic.events_file(path)
    with pytest.raises(SimulationError):
        logic.signal(found, "rdata", 8)
    with pytest.raises(SimulationError):
        logic.signal(found, "fb")


# the model's fault keys

def rising(found, name, start, stop):
    return [t for t, value in found[name] if value == "1" and start <= t < stop]


@pytest.mark.ngspice
def test_forced_frequency_and_stuck_ratio_take_over_at_their_time(tmp_path):
    params = logic.plan()
    band = 8
    vt = logic.model.lock_vt(params, band)
    change = {"vc": vt, "force": (0.4e-6, 31 * logic.FREF), "stuck": (0.4e-6, 3)}
    result = logic.model.run(params, tmp_path, 1.5e-6, controls={"band": band, "code": 3}, case=change,
                             record=("d_fb", "d_tap_o"), quiet=True)
    # 8.0 GHz before, 7.75 GHz after: fb at f / 32, and tap_o at f / 2 / 64, then f / 3 / 64
    after = 0.45e-6
    assert len(rising(result["events"], "d_fb", 0.05e-6, 0.05e-6 + 0.256e-6)) == 64
    assert len(rising(result["events"], "d_tap_o", 0.05e-6, 0.05e-6 + 0.256e-6)) == 16
    assert len(rising(result["events"], "d_fb", after, after + 1.024e-6)) == 248
    assert len(rising(result["events"], "d_tap_o", after, after + 1.024e-6)) in (41, 42)
    excess = result["waves"]["v(excess)"]
    time = result["waves"]["time"]
    slope = (np.interp(1.4e-6, time, excess) - np.interp(0.5e-6, time, excess)) / 0.9e-6
    assert slope == pytest.approx(-logic.FREF, rel=1e-6)


@pytest.mark.ngspice
def test_fb_drift_moves_fb_and_not_the_tank(tmp_path):
    params = logic.plan()
    band = 8
    vt = logic.model.lock_vt(params, band)
    # fb comes to lead by 8 tank cycles (1 ns) from 0.3 to 0.6 us, holds it to 0.8 us and is back by 1.0 us
    change = {"vc": vt, "fb_drift": [(0.3e-6, 0.0), (0.6e-6, 8.0), (0.8e-6, 8.0), (1.0e-6, 0.0)]}
    result = logic.model.run(params, tmp_path, 1.2e-6, controls={"band": band}, case=change, record=("d_fb",),
                             quiet=True)
    fb = logic.signal(result["events"], "fb")
    start, halfway, moved, back = (logic.fb_offset(fb, at) for at in (0.2e-6, 0.45e-6, 0.7e-6, 1.1e-6))

    # d_osc integrates the steps of its rate, which leaves it within 20 ps of the ramps
    assert halfway - start == pytest.approx(-0.5e-9, abs=20e-12)
    assert moved - start == pytest.approx(-1e-9, abs=20e-12)
    assert back - start == pytest.approx(0.0, abs=20e-12)
    excess = result["waves"]["v(excess)"]
    assert np.ptp(excess) < 1e-3


def test_reads_set_addr_and_return_to_status():
    lines = logic.model.register_writes([], 1.2, 4e-9, reads=[(10e-6, 5), (10.048e-6, 2)])
    addr0, addr1, addr2 = (next(line for line in lines if line.startswith(f"vaddr{i} ")) for i in range(3))
    # addr 1 at rest, 5 then 2 for 32 ns each
    assert "pwl(0 1.2 " in addr0 and " 1e-05 1.2 " in addr0 and " 1.0048e-05 0.0 " in addr0
    assert " 1e-05 0.0 " in addr1 and " 1.0048e-05 1.2 " in addr1
    assert " 1e-05 1.2 " in addr2 and " 1.0032e-05 0.0 " in addr2


def test_fb_drift_needs_ordered_times():
    params = logic.plan()
    for points in ([(0.3e-6, 0.0)], [(0.3e-6, 1.0), (0.5e-6, 2.0)], [(0.5e-6, 0.0), (0.5e-6, 1.0)]):
        with pytest.raises(logic.model.ModelError):
            logic.model.deck(params, 1e-6, controls={"band": 8}, case={"fb_drift": points})
