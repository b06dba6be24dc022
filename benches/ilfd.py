#!/usr/bin/env python3
"""ILFD bench: tank code trimmed by the logic's rule, lock edges by transient injection sweeps, output swing and supply pushing."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

import measure  # noqa: E402
import top  # noqa: E402
from spice import CPU_SECONDS, BenchError, Corner, SimulationError, control, kicks, ngspice, run_all  # noqa: E402

F_TARGET = 8.0e9
CODES = range(8)
PORTS = ["vdd", "vss", "vbn", "inj", "k0", "k1", "k2", "gp", "gn", "dp", "dn"]

# tank stand-in: the oscillator's differential peak by process corner, and its common mode
TANK_AMPLITUDE = {"typ": 0.75, "slow": 0.62, "fast": 0.80}
TANK_CM = 0.495
# source resistance of the stand-in, well below the buffer's coupled input at 8 GHz
TANK_RESISTANCE = 50.0

# the ADC clock input, 100 fF of cap_cmim per side
ADC_SIDE_UM = 8.112

# lock decision
# A step counts only after DWELL at its frequency, from two windows at its end. A divider held at
# exactly two drifts by nothing once settled, and 0.5 ps in 3 ns is 167 ppm, inside the 250 ppm of the
# loop's division row.
DWELL = 20e-9
WINDOW = 3e-9
DRIFT_LIMIT = 0.5e-12
# below 0.1 V differential peak cml_buf and the monitor divider no longer switch cleanly
SWING_MIN = 0.1
# A core dying under injection loses several % of its swing a window, so a step whose swing falls
# further than this from the first window to the second is not locked.
SWING_FALL = 0.03

# trim: the core starts from rest under the first code
START = 4e-9
# Each code enters from its neighbour's lock with a phase step to absorb, and near its edge the phase
# settles with a time constant of about 5 ns, so the trim holds each code longer than DWELL.
TRIM_DWELL = 22e-9
# warm state: node means over the end of a locked step
WARM_SPAN = 2e-9
WARM_CELLS = ("bias", "vco_buf", "ilfd", "cml_buf", "cml_div2")
FIXED_NETS = {"0", "vdd", "vss", "vddilfd", "vddrip", "en", "k0", "k1", "k2"}

# edge trials: from a warm state locked at the centre, a ramp to the trial frequency
LEAD = 2e-9
RAMP = 1e-9
RAMP_STEPS = 8
# probes step out by the first until one fails, then bisection to the resolution
FIRST_PROBE = 0.02
REACH = 0.18
RESOLUTION = 0.005

# free-running runs, code by code in one transient
FREE_DWELL = 8e-9
FREE_WINDOW = 3e-9

# kicked starts, no injection
START_CODE = 3
ONE_SIDED_KICK = 0.5e-15
ONE_SIDED_STOP = 15e-9
START_WINDOW = 3e-9
START_BAND = (3.0e9, 5.0e9)
LATCH_SPLIT = 0.2
# ngspice's reltol of 1e-3 leaves about 0.7 mV of noise on a 0.7 V node, which would hide the decay of a
# 0.5 fC kick (about 0.6 mV on a drain). 100 fC moves each drain by about 0.1 V, still small signal,
# and a mode decaying 10 times a ns stays several mV above that noise at the late window.
COMMON_KICK = 100e-15
COMMON_STEP = 1.6e-9
COMMON_SPAN = 0.3e-9
COMMON_EDGE = 0.1e-9
COMMON_FLOOR = 3e-3
# The common mode must die. One that loses less than a tenth of its size a ns is taken as holding,
# since a mode that has just stopped growing can start again at a crossing or under injection.
COMMON_DECAY_MIN = 1.1
DIFF_ONSET = 10e-3

# power at the output frequency
F_OUTPUT = F_TARGET / 2
CHANNELS = {"m1": ("sg13_lv_pmos", "dp", -1), "m2": ("sg13_lv_pmos", "dn", -1),
            "m3": ("sg13_lv_nmos", "dp", +1), "m4": ("sg13_lv_nmos", "dn", +1)}
CURRENT_SPREAD_MAX = 10.0

# supply pushing: the trimmed code locked at 8.0 GHz, 20 MHz on the ILFD's and cml_buf's supply only,
# read over one ripple cycle once the warm start has settled
RIPPLE = 10e-3
RIPPLE_HZ = 20e6
PUSH_LEAD = 10e-9
PUSH_SPAN = 1 / RIPPLE_HZ
PUSH_BUDGET = 1.5
# a slip moves the phase by a whole output cycle, far beyond what a smooth fit leaves
SLIP_RESIDUAL = 0.1


def cell_ports(netlist, cell):
    text = netlist.read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*$)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"{netlist} has no subcircuit {cell}")
    words = (match.group(1) + " " + match.group(2).replace("+", " ")).split()
    return [word.lower() for word in words if "=" not in word]


def channel_vector(device):
    """The saved channel current of one ILFD device; PSP's ids runs into an nMOS drain and out of a pMOS drain."""
    model, _, _ = CHANNELS[device]
    return f"@n.xilfd.x{device}.n{model}[ids]"


def banked_copy(netlist_text):
    """The ilfd subcircuit as ilfd_banked, whose bank inverters' pMOS (gate k0, k1 or k2) take source and bulk from a new last port vddk."""
    match = re.search(r"^\.subckt\s+ilfd\s.*?^\.ends\b.*?$", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("the netlist has no subcircuit ilfd")
    lines = match.group(0).splitlines()
    if any(line.startswith("+") for line in lines):
        raise BenchError("the ilfd subcircuit has continuation lines, which the copy does not follow")
    header = lines[0].split()
    if "vddk" in (word.lower() for word in header):
        raise BenchError("the ilfd subcircuit already has a port vddk")
    copied, moved = [" ".join([".subckt", "ilfd_banked", *header[2:], "vddk"])], []
    for line in lines[1:]:
        words = line.split()
        if (len(words) > 5 and words[0].lower().startswith("xm") and "pmos" in words[5].lower()
                and words[2].lower() in ("k0", "k1", "k2")):
            words[3:5] = ["vddk", "vddk"]
            moved.append(words[0])
            line = " ".join(words)
        copied.append(line)
    if len(moved) != 3:
        raise BenchError(f"the ilfd subcircuit has {len(moved)} bank inverter pMOS, not 3")
    return "\n".join(copied) + "\n", moved


def top_loads():
    """Wire capacitors of the top level's nets and the injection dummy on injd, as spice/kerfclk.sp has them."""
    wires = {}
    for line in (ROOT / "spice" / "wires.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_"):
            wires[words[1]] = words[3]
    _, found = top.instances()
    dummies = [top.line(instance) for instance in found if instance.name in top.dummy_names()]
    return wires, dummies


def phase_source(segments):
    """PWL phase in cycles of a staircase of (frequency, duration), continuous at every step."""
    points, time, phase = ["0 0"], 0.0, 0.0
    for frequency, duration in segments:
        time += duration
        phase += frequency * duration
        points.append(f"{time:.6e} {phase:.6f}")
    return "vphase phase 0 pwl(" + " ".join(points) + ")\n"


def code_sources(schedule, vdd):
    """k0..k2 from a list of (code, duration); each bit moves with a 20 ps edge between steps."""
    lines = []
    for bit in range(3):
        points, time = [], 0.0
        for index, (code, duration) in enumerate(schedule):
            level = vdd * (code >> bit & 1)
            points.append(f"{time + (20e-12 if index else 0):.6e} {level}")
            time += duration
            points.append(f"{time:.6e} {level}")
        lines.append(f"vk{bit} k{bit}_drive 0 pwl(" + " ".join(points) + f")\nrk{bit} k{bit}_drive k{bit} 1k")
    return "\n".join(lines) + "\n"


PUSH_PATHS = frozenset({"core", "buffer"})
PATHS = ("core", "buffer", "bank", "bias")


def deck(corner, title, segments, codes, amplitude, ripple=0.0, kicked=None, saves=(), rippled=PUSH_PATHS,
         banked=False, monitor=True):
    """The bench's deck. The ripple reaches the paths in rippled (core, buffer, bank, bias); the bank
    inverters have a supply of their own only when banked."""
    wires, dummies = top_loads()
    stop = sum(duration for _, duration in segments)
    loads = "\n".join(f"cw_{net} {net} vss {wires[net]}" for net in
                      ("tp", "tn", "inj", "injd", "gp", "gn", "dp", "dn", "outp", "outn", "mp", "mn", "tap_o",
                       "vbn", "vcm"))
    waves = ["v(dp)", "v(dn)", "v(phase)", "v(tap_o)", "i(vdd)", "i(vddilfd)", "v(gp)", "v(xilfd.ig)",
             "v(outp)", "v(outn)", "v(inj)", "v(injd)", "v(vddilfd)", "v(vddrip)", *saves]
    # the ripple starts with the reading, on the ILFD and cml_buf alone unless told otherwise
    supply = f"sin({corner.vdd} {ripple} {RIPPLE_HZ} {PUSH_LEAD})" if ripple else corner.vdd
    unknown = set(rippled) - set(PATHS)
    if unknown:
        raise BenchError(f"unknown supply paths {' '.join(sorted(unknown))}")
    if "bank" in rippled and not banked and "core" not in rippled:
        raise BenchError("the bank inverters share the core's supply unless banked")
    node = {path: ("vddrip" if ripple and path in rippled else "vdd") for path in PATHS}
    if not banked:
        node["bank"] = "vddilfd"
    cell = f"ilfd_banked\n{banked_copy(corner.netlist.read_text())[0]}" if banked else "ilfd"
    extra_port = f" {node['bank']}" if banked else ""
    kick_lines = kicked if kicked is not None else kicks([("gp", 50e-15), ("mp", 10e-18)])
    save_line = f".save all {' '.join(saves)}\n" if saves else ""
    divider = ("xmdiv vdd vss vbn vcm dp dn mp mn cml_div2\nxtapo vdd vss mp mn tap_o tspc_div32\n" if monitor
               else "* no monitor divider\n")
    return f"""* kerfclk ilfd bench: {title}
{corner.includes()}

* supply and bias
vdd vdd 0 {corner.vdd}
vripple vddrip 0 {supply}
vddilfd vddilfd {node['core']} 0
vss vss 0 0
ven en 0 {corner.vdd}
xbias {node['bias']} vss en vbn vbp vcm vmid vpg vvar bias

* tank stand-in into the injection buffer
{phase_source(segments)}btp tp_drive 0 v = {TANK_CM} + {amplitude / 2} * sin(6.283185307179586 * v(phase))
btn tn_drive 0 v = {TANK_CM} - {amplitude / 2} * sin(6.283185307179586 * v(phase))
rtp tp_drive tp {TANK_RESISTANCE / 2}
rtn tn_drive tn {TANK_RESISTANCE / 2}
xinjbuf vdd vss vbn vcm tp tn inj injd vco_buf
{chr(10).join(dummies)}

* divider, its coil and code
{code_sources(codes, corner.vdd)}xilfd vddilfd vss vbn inj k0 k1 k2 gp gn dp dn{extra_port} {cell}
xcoilp gp dp vss coil_ilfd
xcoiln gn dn vss coil_ilfd

* output buffer into the ADC clock input, monitor divider
xoutbuf {node['buffer']} vss vbn vcm dp dn outp outn cml_buf
xadcp outp vss cap_cmim w={ADC_SIDE_UM}u l={ADC_SIDE_UM}u
xadcn outn vss cap_cmim w={ADC_SIDE_UM}u l={ADC_SIDE_UM}u
{divider}
* wires as in the top level
{loads}

{kick_lines}
{save_line}{control(waves, stop)}"""


def warm_nodes(corner, text):
    """Top nets and inner nodes of the bench's blocks, the nodes a warm state sets."""
    nodes = set()
    for statement in top.statements(text):
        words = statement.split()
        if not words[0].lower().startswith("x"):
            continue
        instance = top.split_device(words)
        if instance.cell not in WARM_CELLS:
            continue
        nodes.update(net.lower() for net in instance.nets)
        nodes.update(f"{instance.name}.{node}".lower() for node in top.inner_nodes(corner.netlist, instance.cell))
    return sorted(nodes - FIXED_NETS)


def read_means(log, count):
    """Values of the .meas lines warm0 .. warm{count - 1} from an ngspice log."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"\s*warm(\d+)\s*=\s*(\S+)", line)
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{log}: unreadable measurement {line.strip()!r}") from None
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise BenchError(f"{log}: {len(missing)} of {count} node means missing, the first warm{missing[0]}")
    return [found[index] for index in range(count)]


def simulate(corner, name, segments, codes, amplitude, state=None, averages=(), ripple=0.0, **options):
    """One deck, started from a warm state if given; returns its waves and the mean of each (node, start, stop)."""
    text = deck(corner, name, segments, codes, amplitude, ripple, **options)
    extra = [f".ic v({node})={value:.6f}" for node, value in (state or {}).items()]
    extra += [f".meas tran warm{index} avg v({node}) from={start:.6e} to={stop:.6e}"
              for index, (node, start, stop) in enumerate(averages)]
    if extra:
        if text.count("\n.options ") != 1:
            raise BenchError("the deck has no single .options line to place the initial state before")
        text = text.replace("\n.options ", "\n" + "\n".join(extra) + "\n.options ", 1)
    folder = corner.dir / name
    try:
        ngspice(folder, "ilfd", text)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    waves = measure.read_wrdata(folder / "waves.txt")
    return waves, read_means(folder / "ilfd.log", len(averages)) if averages else []


def window(waves, start, stop):
    """Phase drift against half the injection, differential peak and output frequency over [start, stop]."""
    time = waves["time"]
    output = waves["v(dp)"] - waves["v(dn)"]
    inside = (time >= start) & (time <= stop)
    swing = 0.5 * float(output[inside].max() - output[inside].min())
    rising = measure.crossings(time, output, 0.0, +1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 4:
        return {"swing": swing, "frequency": 0.0, "drift": float("inf")}

    # each output edge against two injection cycles per output cycle
    injected = np.interp(rising, time, waves["v(phase)"])
    if not injected[-1] > injected[0]:
        return {"swing": swing, "frequency": 0.0, "drift": float("inf")}
    residual = injected - 2 * np.arange(len(rising))
    period = (rising[-1] - rising[0]) / (injected[-1] - injected[0])
    return {"swing": swing, "frequency": (len(rising) - 1) / (rising[-1] - rising[0]),
            "drift": float(np.ptp(residual)) * period}


def step_result(waves, start, stop):
    """Lock decision for one frequency held over [start, stop], from two windows at its end."""
    missing = [name for name in ("time", "v(dp)", "v(dn)", "v(phase)") if name not in waves]
    if missing:
        raise measure.MeasureError(f"the waves lack {', '.join(missing)}")
    time = waves["time"]
    if stop - start < DWELL - 1e-13:
        raise measure.MeasureError(f"a step of {(stop - start) * 1e9:.2f} ns is shorter than the {DWELL * 1e9:.0f} ns dwell")
    # the last step ends on the run's stop time, which ngspice may reach a rounding error short
    if stop > time[-1] + 1e-13 or start < time[0]:
        raise measure.MeasureError(f"step [{start:.4g}, {stop:.4g}] s lies outside the trace")
    stop = min(stop, time[-1])

    first = window(waves, stop - 2 * WINDOW, stop - WINDOW)
    last = window(waves, stop - WINDOW, stop)
    drift = max(first["drift"], last["drift"])
    change = last["swing"] / first["swing"] - 1 if first["swing"] > 0 else -1.0
    reasons = []
    if drift > DRIFT_LIMIT:
        reasons.append(f"drifts {drift * 1e12:.2f} ps in a window")
    if min(first["swing"], last["swing"]) < SWING_MIN:
        reasons.append(f"swing {min(first['swing'], last['swing']):.3f} V")
    if change < -SWING_FALL:
        reasons.append(f"swing falls {-change:.1%} a window")
    return {"lock": not reasons, "drift": drift, "swing": last["swing"], "swing_change": change,
            "frequency": last["frequency"], "reason": "; ".join(reasons) or "locked"}


def trim_code(locked):
    """The logic's rule: the codes that lock at 8.0 GHz form a run, and the trim takes its midpoint.

    An even run has two middle codes, and the lower one is taken.
    """
    codes = sorted(code for code, lock in locked.items() if lock)
    if not codes:
        raise BenchError("no code divides 8.0 GHz by two")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise BenchError(f"the codes that divide 8.0 GHz by two ({' '.join(map(str, codes))}) do not form a run")
    return (codes[0] + codes[-1]) // 2


def swing_code(locked, drifts):
    """The trimmed code and None, or where the trim finds none, the code that drifts least and the reason."""
    try:
        return trim_code(locked), None
    except BenchError as error:
        return min(sorted(drifts), key=lambda code: drifts[code]), str(error)


def swings(waves, end):
    """Differential peak at outp and outn, and the peaks of inj and injd, over the last window before end."""
    missing = [name for name in ("time", "v(outp)", "v(outn)", "v(inj)", "v(injd)") if name not in waves]
    if missing:
        raise measure.MeasureError(f"the waves lack {', '.join(missing)}")
    time = waves["time"]
    end = min(end, time[-1])
    start = end - WINDOW
    return {"out": measure.differential_peak(time, waves["v(outp)"], waves["v(outn)"], start, end),
            "inj": measure.differential_peak(time, waves["v(inj)"], np.zeros_like(time), start, end),
            "injd": measure.differential_peak(time, waves["v(injd)"], np.zeros_like(time), start, end)}


def trim_run(corner, amplitude):
    """Every code in turn at 8.0 GHz in one transient; each code's result and warm state."""
    schedule = [(code, TRIM_DWELL + (START if index == 0 else 0.0)) for index, code in enumerate(CODES)]
    stop = sum(duration for _, duration in schedule)
    nodes = warm_nodes(corner, deck(corner, "trim", [(F_TARGET, stop)], schedule, amplitude))
    ends = np.cumsum([duration for _, duration in schedule])
    averages = [(node, end - WARM_SPAN, end) for end in ends for node in nodes]
    waves, means = simulate(corner, "trim", [(F_TARGET, stop)], schedule, amplitude, averages=averages,
                            saves=[channel_vector(device) for device in CHANNELS])

    results, states = {}, {}
    for index, ((code, duration), end) in enumerate(zip(schedule, ends)):
        results[code] = step_result(waves, end - duration, end)
        results[code]["end"] = end
        results[code]["current"] = supply_current(waves, end)
        states[code] = dict(zip(nodes, means[index * len(nodes):(index + 1) * len(nodes)]))
    return results, states, waves


def centre_run(corner, name, code, centre, amplitude):
    """One code from rest at its own centre frequency; the result and the warm state it ends in."""
    stop = START + DWELL
    nodes = warm_nodes(corner, deck(corner, name, [(centre, stop)], [(code, stop)], amplitude))
    waves, means = simulate(corner, name, [(centre, stop)], [(code, stop)], amplitude,
                            averages=[(node, stop - WARM_SPAN, stop) for node in nodes])
    return step_result(waves, stop - DWELL, stop), dict(zip(nodes, means))


def trial(corner, name, code, state, centre, frequency, amplitude):
    """From a warm state locked at centre, a ramp to frequency and the dwell there."""
    ramp = [(centre + (frequency - centre) * (step + 1) / RAMP_STEPS, RAMP / RAMP_STEPS) for step in range(RAMP_STEPS)]
    segments = [(centre, LEAD)] + ramp + [(frequency, DWELL)]
    stop = sum(duration for _, duration in segments)
    waves, _ = simulate(corner, name, segments, [(code, stop)], amplitude, state=state)
    result = step_result(waves, stop - DWELL, stop)
    result["injected"] = frequency
    result["current"] = supply_current(waves, stop)
    return result


def supply_current(waves, end):
    """The ILFD's mean supply current over the last window before end, -i(vddilfd)."""
    if "i(vddilfd)" not in waves or "time" not in waves:
        raise measure.MeasureError("the waves lack i(vddilfd)")
    time = waves["time"]
    end = min(end, time[-1])
    inside = (time >= end - WINDOW) & (time <= end)
    if np.count_nonzero(inside) < 8:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} samples of i(vddilfd) in the last window")
    return -float(np.mean(waves["i(vddilfd)"][inside]))


def current_spread(currents):
    """Largest minus smallest current over their mean, in %."""
    values = np.asarray(list(currents), dtype=float)
    if len(values) < 2:
        raise BenchError(f"{len(values)} currents, a spread needs at least 2")
    if not np.all(np.isfinite(values)) or not values.mean() > 0:
        raise BenchError(f"currents {values.tolist()} are not all finite with a positive mean")
    return 100 * float(np.ptp(values)) / float(values.mean())


def search(probe, side):
    """One edge by bisection from the locked centre: probe(fraction) locks or not, fraction of the centre.

    The probes step out by FIRST_PROBE until one fails, then halve the bracket to RESOLUTION. Returns
    the last locked and first failed fraction, so every edge lies between a locked and a failed step.
    """
    locked, failed, fraction = 0.0, None, FIRST_PROBE
    while failed is None:
        if probe(fraction)["lock"]:
            locked = fraction
            if fraction >= REACH:
                raise BenchError(f"still locked {100 * fraction:.2f} % {side} the centre, the end of the sweep, "
                                 f"so the edge lies further out")
            fraction = min(fraction + FIRST_PROBE, REACH)
        else:
            failed = fraction
    while failed - locked > RESOLUTION * (1 + 1e-6):
        fraction = (locked + failed) / 2
        if probe(fraction)["lock"]:
            locked = fraction
        else:
            failed = fraction
    return locked, failed


def edges(corner, label, code, state, centre, amplitude, record=None):
    """Both edges of one code about centre, the two sides side by side; (low, high) each as (locked, failed).

    Every trial's result goes to record when given.
    """
    def side(sign, name):
        def probe(fraction):
            frequency = centre * (1 + sign * fraction)
            result = trial(corner, f"{label}{name}{100 * fraction:.2f}", code, state, centre, frequency, amplitude)
            print(f"code {code} at {frequency / 1e9:.4f} GHz ({sign * 100 * fraction:+.2f} %): {result['reason']}, "
                  f"drift {result['drift'] * 1e12:.2f} ps, swing {result['swing']:.3f} V, "
                  f"ilfd {result['current'] * 1e3:.3f} mA")
            if record is not None:
                record.append(result)
            return result
        return lambda: search(probe, name)
    below, above = run_all([side(-1, "below"), side(+1, "above")])
    return [centre * (1 - fraction) for fraction in below], [centre * (1 + fraction) for fraction in above]


def lock_range(low, high, centre):
    """below_pct and above_pct from each edge's (locked, failed) bracket: the locked trial of each side."""
    for name, (locked, failed), sign in (("low", low, -1), ("high", high, +1)):
        if not sign * (failed - locked) > 0:
            raise BenchError(f"the {name} edge's failed trial at {failed:.6g} Hz is not beyond its locked one at {locked:.6g} Hz")
        if sign * (locked - centre) < 0:
            raise BenchError(f"the {name} edge's locked trial at {locked:.6g} Hz is on the wrong side of {centre:.6g} Hz")
    return 100 * (1 - low[0] / centre), 100 * (high[0] / centre - 1)


def ripple_lock(waves, start, stop):
    """Lock decision over one ripple cycle [start, stop], where the phase moves with the supply by design.

    The phase at dp and dn, less its fitted tone, must not drift by more than DRIFT_LIMIT over the
    cycle nor jump by a slip, and the swing must hold SWING_MIN and end the cycle where it began.
    """
    missing = [name for name in ("time", "v(dp)", "v(dn)", "v(phase)") if name not in waves]
    if missing:
        raise measure.MeasureError(f"the waves lack {', '.join(missing)}")
    time = waves["time"]
    edges_at, phase = measure.output_phase(time, waves["v(dp)"] - waves["v(dn)"], waves["v(phase)"], start, stop)
    fit = measure.fit_tone(edges_at, phase, RIPPLE_HZ, start, stop)
    drift = abs(fit["slope"]) * (stop - start) / (2 * np.pi) / (F_TARGET / 2)
    first = window(waves, start, start + WINDOW)
    last = window(waves, stop - WINDOW, stop)
    lowest = min(window(waves, moment, moment + WINDOW)["swing"] for moment in np.arange(start, stop - WINDOW, WINDOW))
    change = last["swing"] / first["swing"] - 1 if first["swing"] > 0 else -1.0

    reasons = []
    if drift > DRIFT_LIMIT:
        reasons.append(f"drifts {drift * 1e12:.2f} ps over the cycle")
    if fit["residual"] > SLIP_RESIDUAL:
        reasons.append(f"the phase leaves its fit by {fit['residual']:.2f} rad")
    if lowest < SWING_MIN:
        reasons.append(f"swing {lowest:.3f} V")
    if change < -SWING_FALL:
        reasons.append(f"swing falls {-change:.1%} over the cycle")
    return {"lock": not reasons, "tone": fit["amplitude"], "drift": drift, "residual": fit["residual"],
            "swing": lowest, "reason": "; ".join(reasons) or "locked"}


def push_run(corner, code, state, low, high, amplitude, name="push", rippled=PUSH_PATHS, banked=False):
    """Output phase pushing of a locked code, as the equivalent free-running shift in %/V, from one ripple run.

    low and high are the injection frequencies at the code's lock edges. The phase at dp and dn is read
    against half the injection, and its 20 MHz tone against the tone of the rippled supply. Adler's
    equation turns that ratio into a free-running shift (measure.adler_pushing).
    """
    stop = PUSH_LEAD + PUSH_SPAN
    waves, _ = simulate(corner, name, [(F_TARGET, stop)], [(code, stop)], amplitude, state=state, ripple=RIPPLE,
                        rippled=rippled, banked=banked)
    time = waves["time"]
    stop = min(stop, time[-1])
    result = ripple_lock(waves, PUSH_LEAD, stop)
    if not result["lock"]:
        raise BenchError(f"code {code} loses lock under the supply ripple: {result['reason']}")

    supply = measure.tone(time, waves["v(vddrip)"], RIPPLE_HZ, PUSH_LEAD, stop)
    edges_at, phase = measure.output_phase(time, waves["v(outp)"] - waves["v(outn)"], waves["v(phase)"],
                                           PUSH_LEAD, stop)
    output = abs(measure.tone(edges_at, phase, RIPPLE_HZ, PUSH_LEAD, stop))
    drains = abs(result["tone"])

    # The phase per volt becomes the free-running shift that would cause it, df = phase * |f_L cos(phi)
    # + j f_m|, in % of the free-running frequency (high + low) / 4. f_L = (high - low) / 4 is the lock's
    # half range at the output and sin(phi) = ((high + low) / 4 - 4.0 GHz) / f_L.
    pushing = 100 * measure.adler_pushing(drains, abs(supply), RIPPLE_HZ, low, high, F_TARGET)
    return {"pct_v": pushing, "rad_v": drains / abs(supply), "output_rad_v": output / abs(supply),
            "ripple_v": abs(supply), "cpu_s": CPU_SECONDS[str(corner.dir / name / "ilfd.sp")]}


def path_shares(full, clean):
    """Each path's share of the phase response, (full - path clean) / full, from rad/V figures."""
    if not full > 0:
        raise BenchError(f"the full ripple run reads {full!r} rad/V")
    return {path: (full - value) / full for path, value in clean.items()}


def free_running(corner):
    """Every code's free-running frequency, the tank stand-in held at its common mode."""
    schedule = [(code, FREE_DWELL) for code in CODES]
    waves, _ = simulate(corner, "free", [(0.0, FREE_DWELL * len(schedule))], schedule, 0.0)
    time = waves["time"]
    output = waves["v(dp)"] - waves["v(dn)"]
    frequencies = {}
    for index, code in enumerate(CODES):
        stop = FREE_DWELL * (index + 1)
        inside = (time >= stop - FREE_WINDOW) & (time <= stop)
        if 0.5 * (output[inside].max() - output[inside].min()) < SWING_MIN:
            frequencies[code] = None
        else:
            frequencies[code] = measure.frequency(time, output, stop - FREE_WINDOW, stop)
    return frequencies


def start_verdict(time, dp, dn, start, stop):
    """Verdict of a kicked start over [start, stop]: oscillates, latched, relaxing, off the tank or dead."""
    time, dp = measure._check_trace(time, dp)
    _, dn = measure._check_trace(time, dn)
    if not (np.all(np.isfinite(dp)) and np.all(np.isfinite(dn))):
        raise measure.MeasureError("the drains hold a non-finite value")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16 or time[0] > start + 1e-13 or time[-1] < stop - 1e-13:
        raise measure.MeasureError(f"the trace does not cover [{start:.4g}, {stop:.4g}] s")
    difference = dp[inside] - dn[inside]
    split = float(np.mean(difference))
    swing = 0.5 * float(np.ptp(difference))
    rising = measure.crossings(time[inside], difference - split, 0.0, +1)
    frequency = (len(rising) - 1) / (rising[-1] - rising[0]) if len(rising) >= 3 else 0.0
    if swing >= SWING_MIN and START_BAND[0] <= frequency <= START_BAND[1]:
        verdict = "oscillates"
    elif swing >= SWING_MIN and frequency < START_BAND[0]:
        verdict = "relaxing"
    elif swing >= SWING_MIN:
        verdict = "off the tank"
    elif abs(split) > LATCH_SPLIT:
        verdict = "latched"
    else:
        verdict = "dead"
    return {"verdict": verdict, "swing": swing, "frequency": frequency, "split": split}


def one_sided_start(corner):
    """A small kick on dp alone at the middle code, no injection."""
    stop = ONE_SIDED_STOP
    kick = f"ikick0 vss dp pulse(0 {ONE_SIDED_KICK / 10e-12} 10p 1p 1p 10p 1)\n"
    waves, _ = simulate(corner, "start", [(0.0, stop)], [(START_CODE, stop)], 0.0, kicked=kick)
    stop = min(stop, waves["time"][-1])
    result = start_verdict(waves["time"], waves["v(dp)"], waves["v(dn)"], stop - START_WINDOW, stop)
    result["cpu_s"] = CPU_SECONDS[str(corner.dir / "start" / "ilfd.sp")]
    return result


def envelope(time, values, start, stop):
    """Half the peak-to-peak of values over [start, stop] less a fitted parabola.

    The kick also moves the drains' level, which recovers over a ns without ringing, and a line
    left that recovery's bend in the envelope.
    """
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} samples in [{start:.4g}, {stop:.4g}] s")
    times, samples = time[inside], values[inside]
    line = np.polyval(np.polyfit(times - times[0], samples, 2), times - times[0])
    return 0.5 * float(np.ptp(samples - line))


def common_mode_step(time, dp, dn, start, stop):
    """Growth of the common mode a ns over one step [start, stop] after an equal kick on both drains.

    The envelope of (dp + dn) / 2 is read over a window early and one late in the step. Where the
    difference dp - dn passes DIFF_ONSET inside the step, the late window ends there. A late envelope
    under COMMON_FLOOR counts as the floor, so the growth is then an upper bound.
    """
    time, dp = measure._check_trace(time, dp)
    _, dn = measure._check_trace(time, dn)
    if not (np.all(np.isfinite(dp)) and np.all(np.isfinite(dn))):
        raise measure.MeasureError("the drains hold a non-finite value")
    if time[0] > start + 1e-13 or time[-1] < stop - 1e-13:
        raise measure.MeasureError(f"the trace does not cover [{start:.4g}, {stop:.4g}] s")
    common = 0.5 * (dp + dn)
    difference = dp - dn
    inside = (time >= start) & (time <= stop)
    onset = None
    beyond = np.flatnonzero(np.abs(difference[inside]) > DIFF_ONSET)
    if len(beyond):
        onset = float(time[inside][beyond[0]])
    early = (start + COMMON_EDGE, start + COMMON_EDGE + COMMON_SPAN)
    late_end = min(stop - COMMON_EDGE, onset if onset is not None else stop)
    late = (late_end - COMMON_SPAN, late_end)
    if late[0] < early[1] + COMMON_SPAN:
        raise measure.MeasureError(f"the differential mode starts at {onset * 1e9:.3f} ns, too early to judge "
                                   f"the common mode of the step from {start * 1e9:.3f} ns")
    first = envelope(time, common, *early)
    last = envelope(time, common, *late)
    if first < 10 * COMMON_FLOOR:
        raise measure.MeasureError(f"the kick leaves only {first * 1e3:.2f} mV of common mode")
    bounded = last < COMMON_FLOOR
    growth = (max(last, COMMON_FLOOR) / first) ** (1e-9 / (late[1] - early[1]))
    return {"growth": growth, "bound": bounded, "early": first, "late": last, "onset": onset,
            "diff_swing": 0.5 * float(np.ptp(difference[inside]))}


def worst_common_mode(results):
    """The code whose common mode grows most (or decays least) a ns."""
    if not results:
        raise BenchError("no common-mode steps")
    return max(sorted(results), key=lambda code: results[code]["growth"])


def common_mode_start(corner):
    """Equal kicks on both drains, each code in its own short transient with no injection."""
    # Each code runs alone, because the large common-mode kick seeds the differential mode through the
    # bank's nonlinearity, which then grows within about 2 ns and would run on into the next code.
    lines = [f"ikick{index} vss {node} pulse(0 {COMMON_KICK / 10e-12} 30p 1p 1p 10p 1)"
             for index, node in enumerate(("dp", "dn"))]

    def job(code):
        def run():
            # The monitor divider's latches hold a state, which loads dp and dn unequally, so this run
            # leaves the divider out to keep the circuit exactly symmetric.
            waves, _ = simulate(corner, f"common{code}", [(0.0, COMMON_STEP)], [(code, COMMON_STEP)], 0.0,
                                kicked="\n".join(lines) + "\n", monitor=False)
            try:
                return common_mode_step(waves["time"], waves["v(dp)"], waves["v(dn)"], 0.0,
                                        min(COMMON_STEP, waves["time"][-1]))
            except measure.MeasureError as error:
                return {"error": str(error)}
        return run

    results = dict(zip(CODES, run_all([job(code) for code in CODES])))
    cpu = sum(CPU_SECONDS[str(corner.dir / f"common{code}" / "ilfd.sp")] for code in CODES)
    return results, cpu


def kicked_starts(corner):
    """Both kicked starts with their lines; the reasons that fail the bench, if any."""
    start = one_sided_start(corner)
    print(f"start at code {START_CODE} from {ONE_SIDED_KICK * 1e15:.1f} fC on dp: {start['verdict']}, "
          f"swing {start['swing']:.3f} V, {start['frequency'] / 1e9:.3f} GHz, "
          f"mean split {start['split'] * 1e3:+.1f} mV, {start['cpu_s']:.1f} CPU-s")
    common, cpu = common_mode_start(corner)
    failures = []
    for code, result in common.items():
        if "error" in result:
            print(f"common mode at code {code}: not judged, {result['error']}")
            failures.append(f"the common mode at code {code} is not judged")
            continue
        bound = "at most " if result["bound"] else ""
        onset = (f", differential mode from {result['onset'] * 1e9:.2f} ns, judged before it"
                 if result["onset"] is not None else "")
        print(f"common mode at code {code}: {bound}{result['growth']:.3f} times a ns "
              f"({result['early'] * 1e3:.1f} to {result['late'] * 1e3:.1f} mV), "
              f"differential swing {result['diff_swing'] * 1e3:.1f} mV{onset}")
    judged = {code: result for code, result in common.items() if "error" not in result}
    worst = worst_common_mode(judged) if judged else None
    if worst is not None:
        print(f"common-mode kicks of {COMMON_KICK * 1e15:.0f} fC a drain: worst code {worst}, "
              f"{common[worst]['growth']:.3f} times a ns, {cpu:.1f} CPU-s")
    else:
        print(f"common-mode kicks of {COMMON_KICK * 1e15:.0f} fC a drain: no code judged, {cpu:.1f} CPU-s")
    if start["verdict"] != "oscillates":
        failures.append(f"the one-sided start at code {START_CODE} {start['verdict']}")
    if worst is not None and common[worst]["growth"] > 1 / COMMON_DECAY_MIN:
        failures.append(f"the common mode at code {worst} decays less than {COMMON_DECAY_MIN:.1f} times a ns")
    return failures


def delivered_power(time, voltage, current, frequency, start, stop):
    """Power a device delivers at frequency, -0.5 Re(V conj(I)), with current the current into its drain."""
    volts = measure.tone(time, voltage, frequency, start, stop)
    amps = measure.tone(time, current, frequency, start, stop)
    return -0.5 * float((volts * np.conj(amps)).real)


def phase_against(time, leading, reference, frequency, start, stop):
    """Phase of leading against reference at frequency in degrees, in (-180, 180], and their amplitude ratio."""
    first = measure.tone(time, leading, frequency, start, stop)
    second = measure.tone(time, reference, frequency, start, stop)
    if not abs(second) > 0:
        raise measure.MeasureError("the reference holds no tone")
    ratio = first / second
    return float(np.degrees(np.angle(ratio))), float(abs(ratio))


def core_power(waves, end):
    """Powers of the pMOS pair and the nMOS pair at the output frequency, gp against dp, over the last window."""
    vectors = {device: channel_vector(device) for device in CHANNELS}
    missing = [name for name in ("time", "v(dp)", "v(dn)", "v(gp)", *vectors.values()) if name not in waves]
    if missing:
        raise measure.MeasureError(f"the waves lack {', '.join(missing)}")
    time = waves["time"]
    end = min(end, time[-1])
    start = end - WINDOW
    power = {}
    for device, (_, drain, sign) in CHANNELS.items():
        power[device] = delivered_power(time, waves[f"v({drain})"], sign * waves[vectors[device]], F_OUTPUT, start, end)
    degrees, ratio = phase_against(time, waves["v(gp)"], waves["v(dp)"], F_OUTPUT, start, end)
    return {"pmos": power["m1"] + power["m2"], "pair": power["m3"] + power["m4"], "gp_dp_deg": degrees,
            "gp_dp_ratio": ratio}


def every_code(corner, amplitude, trimmed, states):
    """Each code's edges about 8.0 GHz where it locks there, else about twice its free-running frequency."""
    free = free_running(corner)
    failures = 0
    for code in CODES:
        if free[code] is None:
            print(f"code {code}: does not oscillate free-running")
        else:
            print(f"code {code}: free-running {free[code] / 1e9:.4f} GHz")
        if trimmed[code]["lock"]:
            centre, state = F_TARGET, states[code]
        elif free[code] is None:
            failures += 1
            continue
        else:
            centre = round(2 * free[code] / 10e6) * 10e6
            result, state = centre_run(corner, f"centre{code}", code, centre, amplitude)
            if not result["lock"]:
                print(f"code {code}: fails at its centre {centre / 1e9:.4f} GHz: {result['reason']}")
                failures += 1
                continue
        try:
            low, high = edges(corner, f"code{code}", code, state, centre, amplitude)
        except BenchError as error:
            print(f"code {code}: {error}")
            failures += 1
            continue
        print(f"code {code}: centre {centre / 1e9:.4f} GHz, locked {low[0] / 1e9:.4f} to {high[0] / 1e9:.4f} GHz, "
              f"failed at {low[1] / 1e9:.4f} and {high[1] / 1e9:.4f} GHz"
              + (f", {100 * (1 - low[0] / F_TARGET):.2f} % below and {100 * (high[0] / F_TARGET - 1):.2f} % above 8.0 GHz"
                 if centre == F_TARGET else ""))
    print(f"cpu_s {sum(CPU_SECONDS.values()):.0f} over {len(CPU_SECONDS)} runs")
    if failures:
        raise BenchError(f"{failures} of {len(CODES)} codes gave no edges")


def main():
    every = sys.argv[1:] == ["--every-code"]
    pushed = sys.argv[1:] == ["--push"]
    paths = sys.argv[1:] == ["--paths"]
    if sys.argv[1:] and not (every or pushed or paths):
        raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}")
    corner = Corner()
    ports = cell_ports(corner.netlist, "ilfd")
    if ports != PORTS:
        raise BenchError(f"ilfd ports {ports} differ from {PORTS}")
    amplitude = TANK_AMPLITUDE[corner.family]

    # Kicked starts, no injection. A failed start fails the bench once the rest has printed its figures.
    start_failures = kicked_starts(corner) if not sys.argv[1:] else []

    # trim: every code once at 8.0 GHz
    trimmed, states, waves = trim_run(corner, amplitude)
    for code, result in trimmed.items():
        print(f"code {code} at 8.0 GHz: {result['reason']}, drift {result['drift'] * 1e12:.2f} ps, "
              f"swing {result['swing']:.3f} V ({result['swing_change']:+.1%} a window), "
              f"output {result['frequency'] / 1e9:.4f} GHz")
    if every:
        every_code(corner, amplitude, trimmed, states)
        return

    # output swing in the trimmed state, or at the code nearest to lock when the trim fails
    code, failure = swing_code({code: result["lock"] for code, result in trimmed.items()},
                               {code: result["drift"] for code, result in trimmed.items()})
    swing = swings(waves, trimmed[code]["end"])
    if failure:
        print(f"no trimmed code ({failure}); the swing is read at code {code}, which drifts least at 8.0 GHz")
    print(f"inj {swing['inj']:.3f} V and injd {swing['injd']:.3f} V peak at code {code}")
    print(f"out_swing_v = {swing['out']:.3f}")
    if failure:
        raise BenchError(failure)

    # edges of the trimmed code, each trial from its warm state at 8.0 GHz
    record = []
    low, high = edges(corner, "", code, states[code], F_TARGET, amplitude, record)
    below_pct, above_pct = lock_range(low, high, F_TARGET)
    currents = [result["current"] for result in record if result["lock"]] + [trimmed[code]["current"]]
    spread = current_spread(currents)
    print(f"ilfd current over {len(currents)} locked runs of code {code}: {min(currents) * 1e3:.3f} to "
          f"{max(currents) * 1e3:.3f} mA, against {CURRENT_SPREAD_MAX:.0f} %")
    print(f"ilfd_current_spread_pct = {spread:.2f}")

    # power at 4.0 GHz in the trimmed code's locked trim step
    power = core_power(waves, trimmed[code]["end"])
    print(f"gp against dp at 4.0 GHz: {power['gp_dp_deg']:+.1f} degrees, amplitude ratio {power['gp_dp_ratio']:.3f}")
    print(f"pmos_uw = {power['pmos'] * 1e6:.1f}")
    print(f"pair_uw = {power['pair'] * 1e6:.1f}")
    print(f"gp_dp_deg = {power['gp_dp_deg']:.1f}")

    # The ripple paths, each on a clean supply in turn, with the bank inverters on a supply of their own.
    # One trim and one edge search serve all five runs.
    if paths:
        every_path = frozenset(PATHS)
        runs = [("paths_full", every_path)] + [(f"paths_{path}_clean", every_path - {path}) for path in PATHS]
        results = run_all([lambda run=run: push_run(corner, code, states[code], sum(low) / 2, sum(high) / 2,
                                                     amplitude, run[0], run[1], banked=True) for run in runs])
        for (name, _), result in zip(runs, results):
            print(f"{name}: {result['rad_v']:.3f} rad/V at dp and dn, {result['pct_v']:.3f} %/V, "
                  f"{result['cpu_s'] / 60:.1f} CPU-minutes")
        shares = path_shares(results[0]["rad_v"], {path: result["rad_v"] for path, result in zip(PATHS, results[1:])})
        for path, share in shares.items():
            print(f"share of {path}: {100 * share:.1f} %")

    # Supply pushing, with each edge at the middle of its bracket. No row reads it yet, so it runs only
    # with --push (make ilfd-push), which keeps CI inside its CPU budget.
    if pushed:
        push = push_run(corner, code, states[code], sum(low) / 2, sum(high) / 2, amplitude)
        print(f"push run: {push['rad_v']:.3f} rad/V at dp and dn, {push['output_rad_v']:.3f} rad/V "
              f"at outp and outn, ripple {push['ripple_v'] * 1e3:.2f} mV, {push['cpu_s'] / 60:.1f} CPU-minutes; "
              f"{push['pct_v']:.3f} %/V against the {PUSH_BUDGET} %/V sub-budget")

    # swing, common mode and currents at 8.0 GHz, locked
    time = waves["time"]
    end = trimmed[code]["end"]
    inside = (time >= end - WINDOW) & (time <= end)
    drain = 0.5 * (waves["v(dp)"][inside].max() - waves["v(dp)"][inside].min())
    common = float(np.mean(0.5 * (waves["v(dp)"][inside] + waves["v(dn)"][inside])))
    ilfd_current = -float(np.mean(waves["i(vddilfd)"][inside]))
    current = -float(np.mean(waves["i(vdd)"][inside]))

    cpu = sum(CPU_SECONDS.values())
    print(f"ilfd {corner.name}: code {code}, locked {low[0] / 1e9:.4f} to {high[0] / 1e9:.4f} GHz, "
          f"failed at {low[1] / 1e9:.4f} and {high[1] / 1e9:.4f} GHz; {cpu / 60:.1f} CPU-minutes over {len(CPU_SECONDS)} runs")
    print(f"code = {code}")
    print(f"below_pct = {below_pct:.2f}")
    print(f"above_pct = {above_pct:.2f}")
    print(f"drain_swing_v = {drain:.3f}")
    print(f"drain_cm_v = {common:.3f}")
    print(f"ilfd_ma = {ilfd_current * 1e3:.2f}")
    print(f"other_blocks_ma = {current * 1e3:.2f}")
    if pushed:
        print(f"ilfd_push_pct_v = {push['pct_v']:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    if start_failures:
        raise BenchError("; ".join(start_failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"ilfd bench: {sum(CPU_SECONDS.values()) / 60:.1f} CPU-minutes over {len(CPU_SECONDS)} runs")
        print(f"ilfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
