"""Behavioural loop of kerfclk in ngspice: deck, run and results."""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from spice import SimulationError  # noqa: E402

BUILD = ROOT / "build" / "model"
MODULES = ("vco", "lpf", "sampler", "ilfd")
LOGIC = ROOT / "rtl" / "kerfclk_logic_cosim.sv"

HARMONIC = 32
GROUPS = 3
FB_PER_TAP = 4
MONITOR = 64
CLK62_DIVISION = 4

# every digital delay, bridge and edge of the model
DELAY = 10e-12
EDGE = 1e-12

# The logic's outputs come 1 ns after their clock edge. d_cosim cuts the solver's step back to an
# output that comes more than its delay before the step's end, and Icarus cannot follow a step
# that is cut back again, so the delay must exceed the longest step.
LOGIC_DELAY = 1e-9

# The solver's longest step is an eighth of the reference period. The dividers place their own edges
# between steps, and each sampling instant and pulse end is a breakpoint.
STEPS_PER_PERIOD = 8

RESET_RELEASE = 20e-9
STATUS = 1

# logic ports, most significant bit first as d_cosim takes them
INPUTS = ["we"] + [f"wdata{i}" for i in range(7, -1, -1)] + [f"addr{i}" for i in range(3, -1, -1)] + [
    "slip", "tap_o", "tap_h", "fb", "rst_n", "clk62"]
OUTPUTS = [f"rdata{i}" for i in range(7, -1, -1)] + ["clr", "wide", "en", "pre", "sen", "hen"] + [
    f"k{i}" for i in range(2, -1, -1)] + [f"b{i}" for i in range(3, -1, -1)]
CONTROLS = ["b0", "b1", "b2", "b3", "k0", "k1", "k2", "hen", "sen", "pre", "wide", "clr", "en"]

REQUIRED = {
    "vdd": None, "fref": None,
    "oscillator": ("c0", "cb"),
    "detector": ("swing", "offset", "null", "hold"),
    "filter": ("r", "c1", "c2", "r3", "c3"),
    "helper": ("pump", "zone", "zone_wide"),
    "ilfd": ("free", "lock", "ratio"),
}


class ModelError(RuntimeError):
    pass


def check(params):
    missing = []
    for key, fields in REQUIRED.items():
        if key not in params:
            missing.append(key)
        elif fields:
            missing += [f"{key}.{field}" for field in fields if field not in params[key]]
    if missing:
        raise ModelError("the parameters lack " + ", ".join(missing))
    oscillator = params["oscillator"]
    if len(oscillator["cb"]) != 4:
        raise ModelError("the oscillator needs four band weights cb")
    if "p" not in oscillator and "groups" not in oscillator:
        raise ModelError("the oscillator needs its tuning, as varactor groups, a polynomial p or both")
    if len(oscillator.get("p", [0.0] * 3)) != 3:
        raise ModelError("the oscillator's polynomial p needs three terms (vt, vt^2, vt^3)")
    groups = oscillator.get("groups", [])
    if len(groups) > GROUPS or any(len(group) != 3 or not group[2] > 0 for group in groups):
        raise ModelError(f"the oscillator takes at most {GROUPS} varactor groups, each [a, centre, width > 0]")
    if len(params["ilfd"]["free"]) != 8:
        raise ModelError("the ILFD needs eight free-running frequencies")
    period = 1 / params["fref"]
    hold = params["detector"]["hold"]
    if not 2 * EDGE < hold < period:
        raise ModelError(f"the hold time {hold:.4g} s must lie between {2 * EDGE:.0e} s and the reference period")
    for name in ("zone", "zone_wide"):
        if not 2 * EDGE < params["helper"][name] < period / 2:
            raise ModelError(f"the helper's {name} {params['helper'][name]:.4g} s must lie inside half the reference period")


def plain(value):
    """Numbers as Python floats and ints, since numpy's repr would reach the deck as np.float64(...)."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return type(value)(plain(item) for item in value)
    if isinstance(value, np.generic):
        return value.item()
    return value


def osdi_files():
    files = [BUILD / f"{name}.osdi" for name in MODULES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ModelError(f"{', '.join(missing)} missing: run make models")
    return files


def frequency(params, band, vt, shift=0.0):
    """The tank law: the oscillator's frequency in Hz at a band code and vt."""
    oscillator = params["oscillator"]
    vt = min(max(vt, 0.0), params["vdd"])
    inverse = oscillator["c0"] + sum(weight for i, weight in enumerate(oscillator["cb"]) if band >> i & 1)
    inverse += sum(term * vt ** (power + 1) for power, term in enumerate(oscillator.get("p", [])))
    inverse += sum(height * math.tanh((vt - centre) / width) for height, centre, width in oscillator.get("groups", []))
    if inverse <= 0:
        raise ModelError(f"the tank law gives no frequency at band {band} and vt {vt:.3f} V")
    return 1e9 / math.sqrt(inverse) + shift


def lock_vt(params, band, target=None):
    """vt that puts a band on HARMONIC times the reference, by bisection over 0 to vdd."""
    target = HARMONIC * params["fref"] if target is None else target
    low, high = 0.0, params["vdd"]
    below, above = frequency(params, band, low) - target, frequency(params, band, high) - target
    if below * above > 0:
        raise ModelError(f"band {band} spans {frequency(params, band, low) / 1e9:.4f} to "
                         f"{frequency(params, band, high) / 1e9:.4f} GHz and misses {target / 1e9:.4f} GHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (frequency(params, band, middle) - target) * below > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def gain(params, band, vt, span=1e-3):
    """K_v in Hz/V at a band code and vt."""
    return (frequency(params, band, vt + span) - frequency(params, band, vt - span)) / (2 * span)


def stable_null(params, kv):
    """The tank's lead in cycles at which the mean pump current is zero and pulls against an error."""
    detector = params["detector"]
    swing, offset = detector["swing"], detector["offset"]
    if abs(offset) >= abs(swing):
        raise ModelError(f"the pump offset {offset:.4g} A is not below its swing {swing:.4g} A, so there is no null")
    base = math.asin(-offset / swing)
    for angle in (base, math.pi - base):
        # a lead must lower vc when K_v is positive
        if swing * math.cos(angle) * kv < 0:
            return (detector["null"] + angle / (2 * math.pi)) % 1.0
    raise ModelError("the detector has no stable null")


def kpd(params):
    """K_pd in A/rad at the stable null."""
    detector = params["detector"]
    return abs(detector["swing"]) * math.sqrt(1 - (detector["offset"] / detector["swing"]) ** 2)


def levels(code, width):
    return [(code >> i) & 1 for i in range(width)]


def source(name, node, value, vdd):
    """A control level: 0 or 1, or a list of (time, level) pairs."""
    if isinstance(value, (int, float)):
        return f"v{name} {node} 0 {value * vdd}"
    points = sorted(value)
    text = []
    last = None
    for t, level in points:
        if last is not None and t > 0:
            text.append(f"{t - EDGE:.12g} {last * vdd}")
        text.append(f"{t:.12g} {level * vdd}")
        last = level
    if points[0][0] > 0:
        text.insert(0, f"0 {points[0][1] * vdd}")
    return f"v{name} {node} 0 pwl({' '.join(text)})"


def first_level(value):
    if isinstance(value, (int, float)):
        return int(value >= 0.5)
    return int(sorted(value)[0][1] >= 0.5)


def register_writes(writes, vdd, period, reads=()):
    """we, addr and wdata for a list of (time, addr, data), and addr alone for a list of reads as (time,
    addr), each held for two clk62 cycles, with addr at the status register between them."""
    cycle = CLK62_DIVISION * period
    we, addr, data = [(0.0, 0)], {i: [(0.0, STATUS >> i & 1)] for i in range(4)}, {i: [(0.0, 0)] for i in range(8)}
    for t, address, value in sorted(writes):
        we += [(t, 1), (t + cycle, 0)]
        for i in range(4):
            addr[i] += [(t, address >> i & 1), (t + 2 * cycle, STATUS >> i & 1)]
        for i in range(8):
            data[i] += [(t, value >> i & 1)]
    for t, address in reads:
        for i in range(4):
            addr[i] += [(t, address >> i & 1), (t + 2 * cycle, STATUS >> i & 1)]
    lines = [source("we", "a_we", we, vdd)]
    lines += [source(f"addr{i}", f"a_addr{i}", addr[i], vdd) for i in range(4)]
    lines += [source(f"wdata{i}", f"a_wdata{i}", data[i], vdd) for i in range(8)]
    return lines


def compile_logic(folder, wrapper):
    """Compiles the wrapper with every other SystemVerilog file beside it into folder/logic."""
    wrapper = pathlib.Path(wrapper)
    if not wrapper.is_file():
        raise ModelError(f"the logic {wrapper} is missing")
    sources = [wrapper] + sorted(path for path in wrapper.parent.glob("*.sv") if path != wrapper)
    result = subprocess.run(["iverilog", "-g2012", "-s", "kerfclk_logic_cosim", "-o", "logic",
                             *map(str, sources)], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise ModelError(f"iverilog failed on {wrapper}: {result.stderr.strip()[:400]}")


def deck(params, stop, controls=None, logic=None, case=None, copies=None):
    """The model's deck, its longest step and its reference file.

    controls maps each of CONTROLS (or "band" and "code" for b and k) to a level or a list of (time,
    level), and is used without logic. copies lists the initial excess phase of each loop that runs
    on the shared reference (the step response runs two), default one loop. case holds what a run
    changes beyond the parameters:

    shift            Hz added to the tank's frequency everywhere, for a tank that cannot reach 8 GHz
    reference_cycles sampling instants before the reference stops with ck low
    writes           register writes [(time, addr, data)], addr held at the status register between
    excess, psi      initial excess phase of the tank and of the ILFD, in cycles
    vc, vt           initial filter levels, vmid by default (vt follows vc)
    fb_state         the helper divider's initial state in tank cycles (fb rises with ck at zero)
    tap_h_state      fb cycles of the divide-by-four before tap_h's first edge
    tap_o_state      initial phase of tap_o, in its cycles
    reset_release    when rst_n rises, 20 ns by default
    step             the solver's longest step
    """
    params, case, copies = plain(params), plain(case), plain(copies)
    check(params)
    case = dict(case or {})
    known = {"shift", "reference_cycles", "writes", "fb_state", "tap_h_state", "tap_o_state", "excess", "psi",
             "vc", "vt", "step", "reset_release", "reads", "force", "stuck", "fb_drift"}
    unknown = set(case) - known
    if unknown:
        raise ModelError(f"unknown case keys {', '.join(sorted(unknown))}")
    vdd, fref = params["vdd"], params["fref"]
    period = 1 / fref
    oscillator, detector, lpf = params["oscillator"], params["detector"], params["filter"]
    helper, ilfd = params["helper"], params["ilfd"]
    step = case.get("step", period / STEPS_PER_PERIOD)
    vmid = vdd / 2
    vc0 = case.get("vc", vmid)
    vt0 = case.get("vt", vc0)
    copies = copies or [case.get("excess", 0.0)]

    # ck rises at T/4 and falls at 3T/4, the first sampling instant
    origin = 0.75 * period
    cycles = case.get("reference_cycles", int(math.ceil(stop / period)) + 1)

    lines = [
        "* kerfclk behavioural loop",
        f"vmid vmid 0 {vmid}",
        "",
        "* reference: ck and the dead-zone windows as digital events, breakpoints at each instant and pulse end",
        '.model clock d_source(input_file="reference.txt")',
        "aclock [d_ck d_narrow d_widened] clock",
        f"vinstants instants 0 pwl(0 0 {detector['hold']!r} 1 {period!r} 0) r=0 td={origin!r}",
        "rinstants instants 0 1k",
        "",
        "* digital side",
        f".model bridge adc_bridge(in_low={vmid} in_high={vmid} rise_delay={DELAY} fall_delay={DELAY})",
        f".model level dac_bridge(out_low=0 out_high={vdd} out_undef={vmid} t_rise={DELAY} t_fall={DELAY})",
        f".model and2 d_and(rise_delay={DELAY} fall_delay={DELAY})",
        f".model or2 d_or(rise_delay={DELAY} fall_delay={DELAY})",
        f".model flop d_dff(clk_delay={DELAY} set_delay={DELAY} reset_delay={DELAY} rise_delay={DELAY} "
        f"fall_delay={DELAY})",
        f".model quarter d_fdiv(div_factor={CLK62_DIVISION} high_cycles={CLK62_DIVISION // 2} i_count=0 "
        f"rise_delay={DELAY} fall_delay={DELAY})",
        ".model high d_pullup(load=0)",
        ".model low d_pulldown(load=0)",
        "ahigh d_one high",
        "alow d_zero low",
        "aclk62 d_ck d_clk62 quarter",
    ]

    # controls as levels, from the logic or from the bench
    initial_bits = [0, 0, 0, 0]
    if logic:
        lines += [
            "",
            "* logic",
            f'.model logic d_cosim simulation="ivlng" sim_args=["logic"] delay={LOGIC_DELAY}',
            f"alogic [{' '.join('d_' + name for name in INPUTS)}] [{' '.join('o_' + name for name in OUTPUTS)}] logic",
            f"aoutputs [{' '.join('o_' + name for name in OUTPUTS)}] [{' '.join(OUTPUTS)}] level",
            "ainputs [a_rst_n a_we " + " ".join(f"a_addr{i}" for i in range(4)) + " "
            + " ".join(f"a_wdata{i}" for i in range(8)) + "] [d_rst_n d_we "
            + " ".join(f"d_addr{i}" for i in range(4)) + " " + " ".join(f"d_wdata{i}" for i in range(8)) + "] bridge",
            source("rst_n", "a_rst_n", [(0.0, 0), (case.get("reset_release", RESET_RELEASE), 1)], vdd),
            *register_writes(case.get("writes", []), vdd, period, case.get("reads", [])),
        ]
    else:
        controls = dict(controls or {})
        if "band" in controls:
            for i, level in enumerate(levels(controls.pop("band"), 4)):
                controls.setdefault(f"b{i}", level)
        if "code" in controls:
            for i, level in enumerate(levels(controls.pop("code"), 3)):
                controls.setdefault(f"k{i}", level)
        unknown = set(controls) - set(CONTROLS)
        if unknown:
            raise ModelError(f"unknown controls {', '.join(sorted(unknown))}")
        initial_bits = [first_level(controls.get(f"b{i}", 0)) for i in range(4)]
        lines += ["", "* controls from the bench"]
        lines += [source(name, name, controls.get(name, 1 if name == "en" else 0), vdd) for name in CONTROLS]
    lines += ["acontrols [hen clr wide] [d_hen d_clr d_wide] bridge"]

    # helper PFD: flops held in reset while hen is low, pump off inside the dead zone
    lines += [
        "",
        "* helper",
        "aup d_one d_ck d_zero d_reset d_up d_upb flop",
        "adn d_one d_fb d_zero d_reset d_dn d_dnb flop",
        "aboth [d_up d_dn] d_both and2",
        "areset [d_both ~d_hen] d_reset or2",
        "anarrow [d_narrow ~d_wide] d_in_narrow and2",
        "awidened [d_widened d_wide] d_in_widened and2",
        "azone [d_in_narrow d_in_widened] d_zone or2",
        "aup_out [d_up ~d_zone] d_pump_up and2",
        "adn_out [d_dn ~d_zone] d_pump_dn and2",
        "aeither [d_pump_up d_pump_dn] d_pumping or2",
        "aslip d_one d_pumping d_zero d_clr d_slip d_slipb flop",
        "apump [d_pump_up d_pump_dn] [up dn] level",
        f"bhelper 0 vc i = {helper['pump']} * (v(up) - v(dn)) / {vdd}",
    ]

    # loops on the shared reference, with a forced tank frequency (Hz) and an ILFD stuck at another
    # ratio from a time on
    cb, p = oscillator["cb"], oscillator.get("p", [0.0] * 3)
    groups = list(oscillator.get("groups", [])) + [[0.0, 0.0, 1.0]] * (GROUPS - len(oscillator.get("groups", [])))
    forced_at, forced = case.get("force", (0.0, 0.0))
    stuck_at, stuck = case.get("stuck", (0.0, 0.0))
    free = ilfd["free"]
    lines += [
        "",
        "* loop",
        f".model tank vco_phase c0={oscillator['c0']!r} cb0={cb[0]!r} cb1={cb[1]!r} cb2={cb[2]!r} cb3={cb[3]!r} "
        f"p1={p[0]!r} p2={p[1]!r} p3={p[2]!r} "
        + " ".join(f"a{g}={height!r} v{g}={centre!r} w{g}={width!r}" for g, (height, centre, width) in enumerate(groups, 1))
        + f" shift={case.get('shift', 0.0)!r} vdd={vdd} fref={fref!r} "
        f"harmonic={HARMONIC} forced={forced!r} forced_at={forced_at!r}",
        f".model pump sampler swing={detector['swing']!r} offset={detector['offset']!r} null={detector['null']!r} "
        f"hold={detector['hold']!r} fref={fref!r} harmonic={HARMONIC} vdd={vdd} origin={origin!r} cycles={cycles}",
        f".model rc loop_filter r={lpf['r']!r} c1={lpf['c1']!r} c2={lpf['c2']!r} r3={lpf['r3']!r} c3={lpf['c3']!r} "
        f"vdd={vdd}",
        f".model divider adler " + " ".join(f"free{i}={value!r}" for i, value in enumerate(free))
        + f" lock={ilfd['lock']!r} ratio={ilfd['ratio']!r} vdd={vdd} stuck={stuck!r} stuck_at={stuck_at!r}",
    ]
    # the dividers read the tank's and the ILFD's frequency at the first step
    start = frequency(params, sum(bit << i for i, bit in enumerate(initial_bits)), vt0, case.get("shift", 0.0))
    initial = []
    for index, excess in enumerate(copies):
        s = "" if index == 0 else f"_{index}"
        lines += [
            f"nvco{s} vt{s} b0 b1 b2 b3 excess{s} freq{s} tank",
            f"nsampler{s} sen freq{s} excess{s} vc{s} 0 pump",
            f"nlpf{s} 0 vc{s} vt{s} vz{s} vmid pre rc",
            f"nilfd{s} k0 k1 k2 freq{s} psi{s} rate{s} divider",
        ]
        initial += [f"v(excess{s})={excess!r}", f"v(psi{s})={case.get('psi', 0.0)!r}", f"v(vc{s})={vc0!r}",
                    f"v(vt{s})={vt0!r}", f"v(vz{s})={vc0!r}", f"v(freq{s})={start / 1e9!r}",
                    f"v(rate{s})={start / ilfd['ratio'] / 1e9!r}"]

    # The dividers integrate the tank's and the ILFD's frequency themselves, from the first loop's
    # phases at the start, so their edges fall between the solver's steps. fb rises with ck at zero
    # excess and zero state.
    fb_phase = (-HARMONIC * fref * origin + copies[0] + case.get("fb_state", 0.0)) / HARMONIC % 1.0
    lines += [
        "",
        "* dividers",
        f".model by32 d_osc(cntl_array=[0 1 100] freq_array=[1e3 {1e9 / HARMONIC!r} {100e9 / HARMONIC!r}] "
        f"duty_cycle=0.5 init_phase={360 * fb_phase!r} rise_delay={DELAY} fall_delay={DELAY})",
        f".model by64 d_osc(cntl_array=[0 1 100] freq_array=[1e3 {1e9 / MONITOR!r} {100e9 / MONITOR!r}] "
        f"duty_cycle=0.5 init_phase={360 * (case.get('tap_o_state', 0.0) % 1.0)!r} rise_delay={DELAY} "
        f"fall_delay={DELAY})",
        f".model by4 d_fdiv(div_factor={FB_PER_TAP} high_cycles={FB_PER_TAP // 2} "
        f"i_count={int(case.get('tap_h_state', 0)) % FB_PER_TAP} rise_delay={DELAY} fall_delay={DELAY})",
        "afb fb_rate d_fb by32" if "fb_drift" in case else "afb freq d_fb by32",
        "atap_h d_fb d_tap_h by4",
        "atap_o rate d_tap_o by64",
    ]

    # fb's phase leads the tank's by a number of tank cycles given at times as (time, cycles), linear
    # between them and zero before the first, so fb runs that much faster between them
    if "fb_drift" in case:
        points = [(0.0, 0.0)] + sorted(case["fb_drift"])
        times = [t for t, _ in points]
        if len(points) < 3 or points[1][1] != 0 or any(b - a <= 2 * EDGE for a, b in zip(times, times[1:])):
            raise ModelError("fb_drift needs times after 0 and apart, starting from 0 cycles")
        rates = [(c1 - c0) / (t1 - t0) / 1e9 for (t0, c0), (t1, c1) in zip(points, points[1:])] + [0.0]
        pwl = ["0 0", f"{times[1]!r} 0"] + [f"{t + EDGE!r} {rate!r} {t_next!r} {rate!r}"
                         for t, rate, t_next in zip(times[1:], rates[1:], times[2:] + [times[-1] + 2 * EDGE])]
        lines += [f"vfb_drift fb_drift 0 pwl({' '.join(pwl)})",
                  "bfb_rate fb_rate 0 v = v(freq) + v(fb_drift)"]
    lines.append(".ic " + " ".join(initial))
    lines.append(f".options method=trap reltol=1e-3 abstol=1e-15 maxord=2 itl4=50")
    reference = reference_events(period, origin, cycles, helper["zone"], helper["zone_wide"], stop)
    return "\n".join(lines) + "\n", step, reference


def reference_events(period, origin, cycles, zone, widened, stop):
    """d_source lines for ck and the narrow and wide windows about its rising edges.

    ck falls at origin + k period for k up to cycles and then stays low.
    """
    changes = []
    last = min(cycles, int(math.floor((stop - origin) / period)) + 2)
    for k in range(-1, last + 1):
        rise = origin + (k - 0.5) * period
        fall = origin + k * period
        if k <= cycles and fall > 0:
            changes += [(max(rise, 0.0), 0, 1), (fall, 0, 0)]
            changes += [(max(rise - zone, 0.0), 1, 1), (rise + zone, 1, 0)]
            changes += [(max(rise - widened, 0.0), 2, 1), (rise + widened, 2, 0)]
    # d_source loses every event after one that comes before its first step, so the edges within the
    # first 100 ps set the initial levels instead
    state = [0, 0, 0]
    times = {0.0: list(state)}
    for t, column, value in sorted(changes):
        state[column] = value
        times[t if t > 100e-12 else 0.0] = list(state)
    lines = [f"{t:.15e} " + " ".join(f"{value}s" for value in times[t]) for t in sorted(times)]
    return "\n".join(lines) + "\n"


def events(path):
    """Events of a VCD file as {name: [(time, value), ...]}, time in seconds."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    names, found, scale, now = {}, {}, None, 0.0
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("$timescale"):
            match = re.match(r"\$timescale\s+(\d+)\s*(\w+)", line)
            if not match:
                raise SimulationError(f"{path}: unreadable timescale {line!r}")
            scale = int(match.group(1)) * units[match.group(2)]
        elif line.startswith("$var"):
            words = line.split()
            names[words[3]] = words[4]
            found[words[4]] = []
        elif line.startswith("#"):
            if scale is None:
                raise SimulationError(f"{path} has no timescale before its first time")
            now = int(line[1:]) * scale
        elif line and line[0] in "01xzXZ" and line[1:] in names:
            found[names[line[1:]]].append((now, line[0].lower()))
    if scale is None:
        raise SimulationError(f"{path} has no timescale")
    return found


def read_waves(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    header = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    return {name: data[:, i] for i, name in enumerate(header)}


def run(params, folder, stop, controls=None, logic=None, case=None, waves=("v(excess)", "v(vt)", "v(vc)", "v(psi)"),
        copies=None, name="loop", record=(), quiet=False):
    """Runs the model's deck to stop and returns its waves, its events, its CPU time and its speed.

    record names further digital nodes whose events are kept (d_fb, d_tap_h, d_tap_o, d_ck, d_up,
    d_dn, d_pump_up, d_pump_dn, d_zone).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = osdi_files()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if logic:
        compile_logic(folder, logic)
    text, step, reference = deck(params, stop, controls, logic, case, copies)
    (folder / "reference.txt").write_text(reference)
    recorded = ["o_" + name for name in (OUTPUTS if logic else [])] + ["d_slip", "d_clk62"] + list(record)
    for old in ("waves.txt", "events.vcd"):
        (folder / old).unlink(missing_ok=True)
    control = "\n".join([
        ".control",
        *(f"pre_osdi {path}" for path in files),
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"tran {step:.6g} {stop:.12g} 0 {step:.6g}",
        f"wrdata waves.txt {' '.join(waves)}",
        f"eprvcd {' '.join(recorded)} > events.vcd",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ])
    spice.ngspice(folder, name, text + control + "\n")
    cpu = spice.CPU_SECONDS[str(folder / f"{name}.sp")]
    result = {"waves": read_waves(folder / "waves.txt"), "events": events(folder / "events.vcd"), "cpu_s": cpu,
              "us_per_cpu_s": stop * 1e6 / max(cpu, 1e-9)}
    if result["waves"]["time"][-1] < stop * (1 - 1e-9):
        raise SimulationError(f"the run in {folder} ended at {result['waves']['time'][-1]:.6g} s, short of {stop:.6g} s")
    if not quiet:
        print(f"model run {folder}: {stop * 1e6:.3f} us in {cpu:.2f} CPU-s, "
              f"{result['us_per_cpu_s']:.3f} simulated us per CPU-s")
    return result


def word(found, names):
    """Events of a bus whose bits are names (most significant first), as [(time, value or None), ...]."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no events recorded for {', '.join(missing)}")
    times = sorted({t for name in names for t, _ in found[name]})
    bits = {name: "x" for name in names}
    pending = {name: list(found[name]) for name in names}
    sequence = []
    for t in times:
        for name in names:
            while pending[name] and pending[name][0][0] <= t:
                bits[name] = pending[name].pop(0)[1]
        text = "".join(bits[name] for name in names)
        value = int(text, 2) if set(text) <= {"0", "1"} else None
        if not sequence or sequence[-1][1] != value:
            sequence.append((t, value))
    return sequence


def sampled(waves, node, instants):
    """A wave's values at instants that the solver hit as breakpoints."""
    time = waves["time"]
    index = np.searchsorted(time, instants)
    index = np.clip(index, 0, len(time) - 1)
    before = np.clip(index - 1, 0, len(time) - 1)
    index = np.where(np.abs(time[before] - instants) < np.abs(time[index] - instants), before, index)
    if np.any(np.abs(time[index] - instants) > 1e-15):
        raise SimulationError(f"the run has no time point at some sampling instants of {node}")
    return waves[node][index]


def instants(params, count):
    period = 1 / params["fref"]
    return 0.75 * period + period * np.arange(count)


def step_response(params, folder, start_vt, band, step, cycles=10, code=0):
    """Phase errors in seconds at cycles + 1 sampling instants after a phase step, tank late positive.

    The loop starts in lock on a fixed band at start_vt (None puts it at the vt of HARMONIC x fref)
    with sen high and hen and pre low, at the detector's stable null. Two loops run on the same
    reference, one starting step late and one step early, and errors is half their difference, which
    cancels a residual frequency error as the loop bench's lock runs do.
    """
    check(params)
    if start_vt is None:
        start_vt = lock_vt(params, band)
    kv = gain(params, band, start_vt)
    null = stable_null(params, kv)
    cycles_per_second = HARMONIC * params["fref"]
    period = 1 / params["fref"]
    stop = 0.75 * period + cycles * period + period / 8
    controls = {"band": band, "code": code, "sen": 1, "hen": 0, "pre": 0, "wide": 0, "clr": 0}
    late, early = null - step * cycles_per_second, null + step * cycles_per_second
    result = run(params, folder, stop, controls=controls, case={"vc": start_vt},
                 waves=("v(excess)", "v(excess_1)", "v(vt)", "v(vc)"), copies=[late, early], name="step")
    at = instants(params, cycles + 1)
    errors_late = (null - sampled(result["waves"], "v(excess)", at)) / cycles_per_second
    errors_early = (null - sampled(result["waves"], "v(excess_1)", at)) / cycles_per_second
    return {"errors": 0.5 * (errors_late - errors_early), "late": errors_late, "early": errors_early,
            "instants": at, "null": null, "kv_hz_v": kv, "start_vt": start_vt, "cpu_s": result["cpu_s"],
            "us_per_cpu_s": result["us_per_cpu_s"]}


def cold_start(params, folder, stop=40e-6, case=None, logic=LOGIC, record=()):
    """The loop with the logic from reset, addr held at the status register between writes.

    Returns the time at which status bit 0 (lock) first rises (None if it never does), the
    sequences of b, k, hen, sen, pre, wide, clr, en, slip and status as [(time, value), ...], the
    waves and the events of the nodes in record.
    """
    result = run(params, folder, stop, logic=logic, case=case, record=record)
    found = result["events"]
    sequences = {
        "b": word(found, [f"o_b{i}" for i in range(3, -1, -1)]),
        "k": word(found, [f"o_k{i}" for i in range(2, -1, -1)]),
        "status": word(found, [f"o_rdata{i}" for i in range(7, -1, -1)]),
        "slip": word(found, ["d_slip"]),
    }
    for name in ("hen", "sen", "pre", "wide", "clr", "en"):
        sequences[name] = word(found, [f"o_{name}"])
    lock = next((t for t, value in sequences["status"] if value is not None and value & 1), None)
    return {"lock_time": lock, "events": sequences, "waves": result["waves"], "recorded": found,
            "cpu_s": result["cpu_s"], "us_per_cpu_s": result["us_per_cpu_s"]}
