#!/usr/bin/env python3
"""Logic bench: the control logic through d_cosim, closing its loops around the behavioural model."""

import math
import os
import pathlib
import sys
import tempfile
import threading
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logic_reset  # noqa: E402
import spice  # noqa: E402
from model import phase_domain as model  # noqa: E402

# The plan's nominal loop. No process corner bears on the logic, so the bench runs these figures
# and fits nothing.
FREF = 250e6
VDD = 1.2
TARGET = model.HARMONIC * FREF
BAND_AT_TARGET = 8
BAND_OFFSET = 4e6
BAND_STEP = 80e6
KV = 400e6
KV_AT_RAILS = 0.6
ILFD_STEP = 0.015
ILFD_SPAN = 0.0525
ILFD_LOCK = 0.0275


def tank_law(center=TARGET + BAND_OFFSET, band=BAND_AT_TARGET, step=BAND_STEP, kv=KV, rails=KV_AT_RAILS):
    """1/f^2 (f in GHz) against band code and vt: equal steps of 1/f^2 a code, and a slope in vt that
    gives kv at vmid and falls along a parabola to rails of that at 0 and vdd."""
    vmid = VDD / 2
    slope = 2 / (center / 1e9) ** 3
    weight = slope * step / 1e9
    middle = slope * kv / 1e9
    curve = (1 - rails) * middle / vmid ** 2

    # d(1/f^2)/dvt = -middle + curve (vt - vmid)^2
    p1 = curve * vmid ** 2 - middle
    p2 = -curve * vmid
    p3 = curve / 3
    c0 = (1e9 / center) ** 2 - band * weight - (p1 * vmid + p2 * vmid ** 2 + p3 * vmid ** 3)
    return {"c0": c0, "cb": [weight * 2 ** i for i in range(4)], "p": [p1, p2, p3]}


def plan():
    """Model parameters from the plan: bands, K_v, filter, K_pd, helper and ILFD codes."""
    period = 1 / FREF
    return {
        "vdd": VDD,
        "fref": FREF,
        "oscillator": tank_law(),
        "detector": {"swing": 0.375e-6, "offset": 0.0, "null": 0.0, "hold": period / 4},
        "filter": {"r": 20e3, "c1": 21e-12, "c2": 0.45e-12, "r3": 2e3, "c3": 0.4e-12},
        "helper": {"pump": 40e-6, "zone": period / 4, "zone_wide": 3 * period / 8},
        "ilfd": {"free": [TARGET / 2 * (1 + ILFD_SPAN - ILFD_STEP * k) for k in range(8)],
                 "lock": ILFD_LOCK * TARGET / 2, "ratio": 2},
    }


def nearest_band(params, shift=0.0):
    vmid = params["vdd"] / 2
    return min(range(16), key=lambda band: abs(model.frequency(params, band, vmid, shift) - TARGET))


def locking_codes(params):
    ilfd = params["ilfd"]
    return [k for k, free in enumerate(ilfd["free"]) if abs(free - TARGET / ilfd["ratio"]) < ilfd["lock"]]


def centre_code(codes):
    """The logic's pick from a run of locking codes: its middle, the lower one of an even run."""
    return (min(codes) + max(codes)) // 2


# status register bits
FLAGS = ("lock", "lol", "cal_err", "band_err", "harmonic", "division", "watchdog")
ERRORS = FLAGS[1:]


def flags(byte):
    if byte is None:
        raise ValueError("the status byte has unknown bits")
    if not 0 <= byte <= 0xFF:
        raise ValueError(f"status {byte} is not a byte")
    if byte & 0x80:
        raise ValueError(f"status {byte:#04x} has bit 7 set, which reads 0")
    return {name: bool(byte >> bit & 1) for bit, name in enumerate(FLAGS)}


def level(sequence, time):
    """A sequence's value at time, from its last event at or before it."""
    value = None
    for t, v in sequence:
        if t > time:
            break
        value = v
    return value


def between(sequence, start, end):
    """Values in force from start up to end, the one at start included."""
    values = [level(sequence, start)]
    values += [v for t, v in sequence if start < t < end]
    return values


def first(sequence, test, start=0.0, end=math.inf):
    """Time of the first event from start to end whose value passes test, or start if the value at start does."""
    at_start = level(sequence, start)
    if at_start is not None and test(at_start):
        return start
    return next((t for t, v in sequence if start < t < end and v is not None and test(v)), None)


def flag_first(status, name, start=0.0, end=math.inf):
    return first(status, lambda byte: flags(byte)[name], start, end)


def check_known(status, start, end):
    unknown = [t for t, v in status if start < t < end and v is None]
    if level(status, start) is None or unknown:
        return [f"status unknown at {(unknown or [start])[0] * 1e6:.3f} us"]
    return []


# Registers read at the end of every run, each for READ_CYCLES clk62 cycles with READ_GAP cycles of
# the status register between them, so that addr never changes twice at one instant.
READS = {"band": 2, "code": 3, "edges": 4, "state": 5, "drift": 13, "lock_map": 14}
READ_CYCLES = 2
READ_GAP = 1
CLK62 = model.CLK62_DIVISION / FREF
LOCKED, HALTED = 6, 7


def read_schedule(start):
    spacing = (READ_CYCLES + READ_GAP) * CLK62
    return [(start + i * spacing, name, address) for i, (name, address) in enumerate(READS.items())]


def reads_length():
    return len(READS) * (READ_CYCLES + READ_GAP) * CLK62


def registers(rdata, schedule):
    """Each register's value, from rdata in the middle of its read."""
    found = {}
    for t, name, _ in schedule:
        value = level(rdata, t + READ_CYCLES * CLK62 / 2)
        if value is None:
            raise ValueError(f"the read of {name} at {t * 1e6:.3f} us gave unknown bits")
        found[name] = value
    return found


# A check window of 256 cycles takes 4 of settling and 2 before it is judged.
CHECK_WINDOW = (4 + 256 + 2) * CLK62
VALID = 0.2e-6
FAULT_AT = 38e-6
LOCK_BUDGET = 40e-6

# Case 9 first brings fb to FB_INSIDE of ck, since the sampling loop can leave it a little outside
# T_ref/4 once wide is high, then drifts it out to FB_TARGET.
DRIFT_IN = 1.5e-6
DRIFT_OUT = 4e-6
FB_INSIDE = 0.85e-9
FB_TARGET = 1.25e-9


@dataclass
class Case:
    number: int
    name: str
    title: str
    end: float
    change: dict = field(default_factory=dict)


@dataclass
class Record:
    """What a run left: events as [(time, value)], registers at the end, and where the checks stop."""
    status: list
    b: list
    k: list
    wide: list
    slip: list
    clk62: list
    registers: dict
    end: float
    vt_end: float = None
    fb_offsets: list = None


def lock_time(record, start=VALID):
    return flag_first(record.status, "lock", start, record.end)


def locked_before(record, at, misses):
    if not flags(level(record.status, at) or 0)["lock"]:
        misses.append(f"not locked at {at * 1e6:.1f} us")
        return False
    return True


def verdict_cold(record, expect):
    misses = check_known(record.status, VALID, record.end)
    locked = lock_time(record)
    if locked is None:
        misses.append("no lock")
    elif locked > LOCK_BUDGET:
        misses.append(f"lock at {locked * 1e6:.2f} us, after {LOCK_BUDGET * 1e6:.0f} us")
    raised = [name for name in ERRORS if flag_first(record.status, name, VALID, record.end) is not None]
    if raised:
        misses.append("flags " + ", ".join(raised))
    if level(record.b, record.end) != expect["band"] or record.registers["band"] >> 4 != expect["band"]:
        misses.append(f"band {level(record.b, record.end)} (register {record.registers['band'] >> 4}), "
                      f"not {expect['band']}")
    if level(record.k, record.end) != expect["code"] or record.registers["code"] >> 4 & 7 != expect["code"]:
        misses.append(f"code {level(record.k, record.end)} (register {record.registers['code'] >> 4 & 7}), "
                      f"not {expect['code']}")
    edges = record.registers["edges"]
    if (edges >> 7, edges & 7, edges >> 4 & 7) != (1, min(expect["codes"]), max(expect["codes"])):
        misses.append(f"edges register {edges:#04x}, not codes {min(expect['codes'])} to {max(expect['codes'])}")
    if record.registers["state"] & 15 != LOCKED:
        misses.append(f"state {record.registers['state'] & 15}, not {LOCKED}")
    return misses


def verdict_boundary(record, expect):
    misses = check_known(record.status, VALID, record.end)
    if lock_time(record) is None:
        misses.append("no lock")
    band = level(record.b, record.end)
    if band not in expect["bands"]:
        misses.append(f"band {band}, not {expect['bands'][0]} or {expect['bands'][1]}")
    low, high = 0.3, VDD - 0.3
    if record.vt_end is None or not low <= record.vt_end <= high:
        misses.append(f"vt {record.vt_end} V at the end, outside {low} to {high:.1f} V")
    if flag_first(record.status, "band_err", VALID, record.end) is not None:
        misses.append("band_err")
    if record.registers["state"] & 15 != LOCKED:
        misses.append(f"state {record.registers['state'] & 15}, not {LOCKED}")
    return misses


def verdict_loss(record, expect, flag):
    """A fault from FAULT_AT on: lock must fall, with lol and flag (None for lol alone) raised within
    expect["within"] of the fault."""
    misses = check_known(record.status, VALID, record.end)
    locked_before(record, FAULT_AT, misses)
    limit = FAULT_AT + expect.get("within", math.inf)
    for name in ("lol",) + ((flag,) if flag else ()):
        raised = flag_first(record.status, name, FAULT_AT, record.end)
        if raised is None:
            misses.append(f"no {name}")
        elif raised > limit:
            misses.append(f"{name} {(raised - FAULT_AT) * 1e6:.2f} us after the fault")
    fell = first(record.status, lambda byte: not flags(byte)["lock"], FAULT_AT, record.end)
    if fell is None or flags(level(record.status, record.end))["lock"]:
        misses.append("lock still high at the end")
    return misses


def verdict_calibration(record, expect):
    misses = check_known(record.status, VALID, record.end)
    if flag_first(record.status, "cal_err", VALID, record.end) is None:
        misses.append("no cal_err")
    if lock_time(record) is not None:
        misses.append(f"lock at {lock_time(record) * 1e6:.2f} us")
    if record.registers["state"] & 15 != HALTED:
        misses.append(f"state {record.registers['state'] & 15}, not {HALTED}")
    return misses


def verdict_reference(record, expect):
    misses = check_known(record.status, VALID, record.end)
    locked_before(record, FAULT_AT, misses)
    stopped = [t for t, _ in record.clk62 if t > FAULT_AT + 2 * CLK62]
    if stopped:
        misses.append(f"clk62 still running at {stopped[0] * 1e6:.3f} us")
    now = flags(level(record.status, record.end))
    for name, wanted in (("lock", False), ("lol", True), ("watchdog", True)):
        if now[name] != wanted:
            misses.append(f"{name} {'high' if now[name] else 'low'} with the reference stopped")
    return misses


def verdict_drift(record, expect):
    misses = check_known(record.status, VALID, record.end)
    if locked_before(record, FAULT_AT, misses):
        dropped = first(record.status, lambda byte: not flags(byte)["lock"], FAULT_AT, record.end)
        if dropped is not None:
            misses.append(f"lock fell at {dropped * 1e6:.3f} us")
    if any(between(record.slip, FAULT_AT, record.end)):
        misses.append("slip")
    if not all(between(record.wide, FAULT_AT, record.end)):
        misses.append("wide low")
    if flag_first(record.status, "lol", VALID, record.end) is not None:
        misses.append("lol")

    # the case must have taken fb from inside T_ref/4 to between T_ref/4 and 3 T_ref/8
    period = 1 / FREF
    offsets = record.fb_offsets or []
    if len(offsets) != 3:
        misses.append("fb offsets not measured")
    else:
        _, before, after = (abs(value) for value in offsets)
        if not before < period / 4:
            misses.append(f"fb {before * 1e9:.3f} ns from ck before the drift, not inside T_ref/4")
        if not period / 4 < after < 3 * period / 8:
            misses.append(f"fb {after * 1e9:.3f} ns from ck after the drift, not between T_ref/4 and 3 T_ref/8")
    return misses


def weak_injection(params):
    """Every code free-running 1.5 % apart with one 0.1 % above 4.0 GHz (design review case 12)."""
    ilfd = params["ilfd"]
    ilfd["free"] = [TARGET / 2 * (1.001 + ILFD_STEP * (3 - k)) for k in range(8)]
    ilfd["lock"] = 1e3


def no_lock(params):
    params["ilfd"]["lock"] = 0.0


def boundary_shift(params):
    """The shift that puts 8.0 GHz at vmid halfway between the nearest band and its neighbour below it."""
    vmid = params["vdd"] / 2
    upper = model.frequency(params, BAND_AT_TARGET, vmid)
    lower = model.frequency(params, BAND_AT_TARGET + 1, vmid)
    return TARGET - (upper + lower) / 2


def reference_cycles(stop):
    """The last reference cycle for ck to stop at about stop."""
    return int((stop - 0.75 / FREF) * FREF)


CASES = [
    Case(1, "cold", "cold start", 40e-6),
    Case(2, "boundary", "8.0 GHz at a band boundary", 40e-6),
    Case(3, "h31", "lock forced on the 31st harmonic", FAULT_AT + 2 * CHECK_WINDOW + 0.5e-6,
         {"force": (FAULT_AT, 31 * FREF)}),
    Case(4, "div3", "ILFD stuck at divide-by-three", FAULT_AT + 2 * CHECK_WINDOW + 0.5e-6,
         {"stuck": (FAULT_AT, 3)}),
    Case(5, "nolock", "no ILFD code locking", 40e-6),
    Case(6, "rail", "vt at a rail with the oscillator 10 MHz off", FAULT_AT + 2 * CHECK_WINDOW + 0.5e-6,
         {"force": (FAULT_AT, TARGET + 10e6)}),
    Case(7, "refstop", "reference stopped", FAULT_AT + 1e-6, {"reference_cycles": reference_cycles(FAULT_AT)}),
    Case(8, "weak", "free-running ILFD (design review case 12)", 40e-6),
    Case(9, "drift", "fb across the narrow dead-zone edge (design review case 13)",
         FAULT_AT + DRIFT_IN + DRIFT_OUT + CHECK_WINDOW + 0.5e-6),
]


def case_params(case):
    params = plan()
    if case.name == "nolock":
        no_lock(params)
    elif case.name == "weak":
        weak_injection(params)
    return params


def expectations(case, params, shift=0.0):
    codes = locking_codes(params)
    expect = {"band": nearest_band(params, shift), "codes": codes}
    if codes:
        expect["code"] = centre_code(codes)
    if case.name == "boundary":
        expect["bands"] = (BAND_AT_TARGET, BAND_AT_TARGET + 1)
    if case.name == "rail":
        expect["within"] = 2 * CHECK_WINDOW
    return expect


VERDICTS = {
    "cold": verdict_cold,
    "boundary": verdict_boundary,
    "h31": lambda record, expect: verdict_loss(record, expect, "harmonic"),
    "div3": lambda record, expect: verdict_loss(record, expect, "division"),
    "nolock": verdict_calibration,
    "rail": lambda record, expect: verdict_loss(record, expect, None),
    "refstop": verdict_reference,
    "weak": verdict_calibration,
    "drift": verdict_drift,
}


def signal(found, name, width=None):
    """A logic output's events as [(time, value)], by its name in the recorded events."""
    prefix = next((p for p in ("o_", "d_") if f"{p}{name}{'' if width is None else width - 1}" in found), None)
    if prefix is None:
        raise spice.SimulationError(f"no events recorded for {name}")
    bits = [f"{prefix}{name}"] if width is None else [f"{prefix}{name}{i}" for i in range(width - 1, -1, -1)]
    return model.word(found, bits)


def ck_rises(start, end):
    """ck's rising edges as the model's reference gives them."""
    period = 1 / FREF
    first_edge = 0.25 * period + model.DELAY
    k = math.ceil((start - first_edge) / period)
    return [first_edge + i * period for i in range(k, int((end - first_edge) / period) + 1)]


def fb_offset(fb, at):
    """fb's first rising edge after at, less the nearest rising edge of ck (fb late positive)."""
    rise = next((t for t, v in fb if t > at and v == 1), None)
    if rise is None:
        raise spice.SimulationError(f"no rising edge of fb after {at * 1e6:.3f} us")
    nearest = min(ck_rises(rise - 1 / FREF, rise + 1 / FREF), key=lambda edge: abs(rise - edge))
    return rise - nearest


def events_file(path):
    """The recorded events of a run, failing on a missing or unreadable file."""
    try:
        return model.events(path)
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise spice.SimulationError(f"{path} is unreadable: {error}") from error


def record_of(found, waves, schedule, end):
    """A run's events and waves as the verdicts read them."""
    rdata = signal(found, "rdata", 8)
    status = [(t, v) for t, v in rdata if t < end]
    vt = waves.get("v(vt)")
    return Record(status=status, b=signal(found, "b", 4), k=signal(found, "k", 3), wide=signal(found, "wide"),
                  slip=signal(found, "slip"), clk62=signal(found, "clk62"), registers=registers(rdata, schedule),
                  end=end, vt_end=None if vt is None else float(vt[waves["time"] <= end][-1]))


def drift_points(offset):
    """fb's lead in tank cycles over time, taking fb from offset (late positive) to FB_INSIDE and then
    to FB_TARGET, on the side of ck where it locked."""
    side = 1 if offset >= 0 else -1
    turn = FAULT_AT + DRIFT_IN
    return [(FAULT_AT, 0.0), (turn, -(side * FB_INSIDE - offset) * TARGET),
            (turn + DRIFT_OUT, -(side * FB_TARGET - offset) * TARGET)]


def run_case(case, folder, drift=None):
    params = case_params(case)
    shift = boundary_shift(params) if case.name == "boundary" else 0.0
    change = dict(case.change)
    if shift:
        change["shift"] = shift
    if case.name == "drift":
        change["fb_drift"] = drift_points(drift())
    end = case.end
    schedule = read_schedule(end)
    change["reads"] = [(t, address) for t, _, address in schedule]
    stop = end + reads_length() + CLK62
    result = model.run(params, folder, stop, logic=model.LOGIC, case=change, record=("d_fb",), quiet=True)
    found = events_file(pathlib.Path(folder) / "events.vcd")
    record = record_of(found, result["waves"], schedule, end)
    if case.name in ("cold", "drift"):
        fb = signal(found, "fb")
        record.fb_offsets = [fb_offset(fb, at) for at in (FAULT_AT, FAULT_AT + DRIFT_IN, end - CLK62)]
    misses = VERDICTS[case.name](record, expectations(case, params, shift))
    return {"case": case, "record": record, "misses": misses, "cpu_s": result["cpu_s"], "stop": stop,
            "us_per_cpu_s": result["us_per_cpu_s"], "shift": shift}


def line(outcome):
    case = outcome["case"]
    verdict = "pass" if not outcome["misses"] else "missed " + "; ".join(outcome["misses"])
    record = outcome["record"]
    locked = lock_time(record)
    status = level(record.status, record.end)
    return (f"case {case.number} {case.name} ({case.title}): {verdict} | lock "
            f"{'never' if locked is None else f'{locked * 1e6:.2f} us'}, "
            f"status {'unknown' if status is None else f'{status:#04x}'}, "
            f"band {level(record.b, record.end)}, code {level(record.k, record.end)}, "
            f"state {record.registers['state'] & 15}, vt {record.vt_end:.3f} V")


def seen(outcome, name, start=FAULT_AT):
    record = outcome["record"]
    return int(flag_first(record.status, name, start, record.end) is not None)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic-"))
    folder.mkdir(parents=True, exist_ok=True)

    # case 9 starts its drift from where case 1's lock left fb
    cold = threading.Event()
    offset = {}

    def job(case):
        def work():
            try:
                if case.name == "drift":
                    cold.wait()
                    if "cold" not in offset:
                        raise spice.SimulationError("the cold start gave no fb offset for the drift")
                outcome = run_case(case, folder / case.name, drift=lambda: offset["cold"])
                if case.name == "cold":
                    offset["cold"] = outcome["record"].fb_offsets[0]
                return outcome
            except (spice.SimulationError, model.ModelError, ValueError, OSError) as error:
                return {"case": case, "error": str(error)}
            finally:
                if case.name == "cold":
                    cold.set()
        return work

    outcomes = spice.side_by_side([job(case) for case in CASES])
    broken = [outcome for outcome in outcomes if "error" in outcome]
    for outcome in outcomes:
        case = outcome["case"]
        if "error" in outcome:
            print(f"case {case.number} {case.name}: did not run: {outcome['error']}")
            continue
        print(line(outcome))
        print(f"  run {folder / case.name}: {outcome['stop'] * 1e6:.2f} us in {outcome['cpu_s']:.1f} CPU-s, "
              f"{outcome['us_per_cpu_s']:.3f} simulated us per CPU-s")
    try:
        unknown = logic_reset.unknown_bits()
    except (logic_reset.SimulationError, OSError) as error:
        print(f"error: reset test: {error}", file=sys.stderr)
        return 1
    if broken:
        print(f"error: {len(broken)} of {len(outcomes)} runs did not run", file=sys.stderr)
        return 1

    by_name = {outcome["case"].name: outcome for outcome in outcomes}
    print(f"cpu_s = {sum(outcome['cpu_s'] for outcome in outcomes):.1f}")
    print(f"failures = {sum(len(outcome['misses']) for outcome in outcomes)}")
    print(f"cases = {len(outcomes)}")
    print(f"flag_h31 = {seen(by_name['h31'], 'harmonic')}")
    print(f"flag_div3 = {seen(by_name['div3'], 'division')}")
    print(f"flag_calerr = {seen(by_name['nolock'], 'cal_err', VALID)}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
