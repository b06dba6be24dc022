"""The sampling loop from the top level around the oscillator model: detector fit and settling run."""

import numpy as np

import measure
import top
from reference import PERIOD_TOLERANCE, REFERENCE_DELAY, REFERENCE_HOLD, T_REF, reference, reference_start
from spice import MAX_STEP, ROOT, BenchError, control, logic_source, ngspice, ngspice_until, run_all, side_by_side

F_TARGET = 8.0e9
DIVISION = 32
CARRIER = ROOT / "build" / "model" / "vco_carrier.osdi"

# How each cell of the top level takes part. The oscillator's fit holds its tank loads, so the model
# drives the tank stiffly and the buffers on it go too. The dividers become one source for fb, and
# the output path (ILFD to the ADC clock and the monitor) has no path back into the sampling loop.
ROLE = {
    "bias": "transistors", "refbuf": "transistors", "tspc_div4": "transistors", "sspd": "transistors",
    "lpf": "transistors", "pfd_cp": "transistors", "wires": "transistors",
    "vco": "model", "coil_vco": "model",
    "cml_div2": "divider", "cml_div2_8g": "divider", "tspc_div8": "divider", "tspc_div32": "divider",
    "vco_buf": "left out", "ilfd": "left out", "coil_ilfd": "left out", "cml_buf": "left out",
    "injection_dummy": "left out",
}

# top-level inputs during these runs; sen is set by the run
LEVELS = {"en": 1, "pre": 0, "hen": 0, "clr": 0, "wide": 0}
OUTPUTS = {"slip", "tap_h", "tap_o", "clk62", "outp", "outn", "fb"}

DETECTOR_STOP = 18e-9
DETECTOR_START = 6e-9
DETECTOR_PHASES = np.arange(4) / 4
T_CARRIER = 1 / F_TARGET

SEN_ON = 12e-9
NULL_SPAN = 2.5e-12
START_OFFSET = 0.25
CYCLES = 10

# The settling run pauses every STILL_EVERY cycles from SETTLE_FIRST on. At each pause the means of the
# ten cycles before it and before each of the last six pauses give a projection of the final error at
# this pause and the two before it, from moves over STILL_SPAN cycles. The run ends once all three are
# valid and agree to SETTLE_TOLERANCE of the start, and a run that has not by SETTLE_LIMIT cycles gives
# no figure.
SETTLE_FIRST = 70
SETTLE_LIMIT = 200
STILL_EVERY = 10
STILL_SPAN = 20
SETTLE_AGREE = 3
SETTLE_TOLERANCE = 0.002

# Windowed carrier of the settling run and its own null. The tank swings fully through the sampler's
# track phase, from CARRIER_LEAD before the dummy's edge (ck rising) to CARRIER_LAG after the sampler's
# (ck falling), with CARRIER_FADE raised-cosine fades, and sits at its common mode through the rest of
# the hold phase. The step stays at MAX_STEP from LOGIC_LEAD before the source's edge (fb and refbuf
# switch there) to STEP_TAIL after the fade-out, and may grow to MEDIUM_STEP in the track phase and to
# COARSE_STEP in the hold phase.
CARRIER_LEAD = 300e-12
CARRIER_LAG = 100e-12
CARRIER_FADE = 100e-12
LOGIC_LEAD = 300e-12
STEP_TAIL = 100e-12
MEDIUM_STEP = 20e-12
COARSE_STEP = 40e-12

# an edge of ck in a windowed run must sit this far inside the full swing
EDGE_MARGIN = 50e-12


def blocks(held):
    """Instance lines of the top level's transistor blocks, and the nets they use."""
    _, found = top.instances()
    lines, used = [], set()
    for instance in found:
        role = ROLE.get(instance.cell)
        if role is None:
            raise BenchError(f"the top level's {instance.name} ({instance.cell}) has no role in the sampling runs")
        if role != "transistors" or (held and instance.cell == "lpf"):
            continue
        lines.append(top.line(instance))
        used.update(instance.nets)
    return lines, used


def clock_edges(folder, cycles=CYCLES):
    """Falling and rising edges of ck within the reference period, from the last cycles of a run's waves."""
    path = folder / "waves.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing: the reference run places the carrier's windows")
    waves = measure.read_wrdata(path)
    level = (np.max(waves["v(ck)"]) + np.min(waves["v(ck)"])) / 2
    found = []
    for direction in (-1, 1):
        edges = measure.crossings(waves["time"], waves["v(ck)"], level, direction)
        if len(edges) < cycles:
            raise BenchError(f"{path}: {len(edges)} edges of ck, at least {cycles} are needed")
        phases = 2 * np.pi * edges[-cycles:] / T_REF
        found.append(float(np.angle(np.mean(np.exp(1j * phases))) / (2 * np.pi) % 1.0 * T_REF))
    return tuple(found)


def carrier_window(falling, rising, delay=REFERENCE_DELAY, period=T_REF):
    """The windowed carrier's parameters for edges of ck at falling and rising within the period.

    The fine step starts CARRIER_LEAD + CARRIER_FADE ahead of each edge, or LOGIC_LEAD ahead of the
    source's edge before it where that is earlier, and ends STEP_TAIL after the fade-out.
    """
    source = (delay % period, (delay + period / 2) % period)
    before = CARRIER_LEAD + CARRIER_FADE
    for edge in (falling, rising):
        behind = min((edge - start) % period for start in source)
        before = max(before, behind + LOGIC_LEAD)
    after = CARRIER_LAG + CARRIER_FADE + STEP_TAIL
    spacing = min((falling - rising) % period, (rising - falling) % period)
    if before + after >= spacing:
        raise BenchError(f"the carrier's fine spans ({before * 1e12:.0f} ps before and {after * 1e12:.0f} ps after "
                         f"each edge) overlap for edges of ck {spacing * 1e12:.0f} ps apart")
    return {"tref": period, "edge1": falling, "edge2": rising, "lead": CARRIER_LEAD, "lag": CARRIER_LAG,
            "fade": CARRIER_FADE, "before": before, "after": after, "fine": MAX_STEP, "medium": MEDIUM_STEP,
            "coarse": COARSE_STEP}


def outside_swing(edges, window, margin=EDGE_MARGIN):
    """Edges that sit less than margin inside the full swing of the windowed carrier."""
    edges = np.asarray(edges, dtype=float)
    nearest = np.full(edges.shape, np.inf)
    for centre in (window["edge1"], window["edge2"]):
        offset = (edges - centre + window["tref"] / 2) % window["tref"] - window["tref"] / 2
        inside = (offset >= -window["lead"] + margin) & (offset <= window["lag"] - margin)
        nearest = np.where(inside, 0.0, np.minimum(nearest, np.abs(offset)))
    return edges[nearest > 0]


def settle_window(corner):
    """The windowed carrier for this corner, from the reference run's edges of ck."""
    return carrier_window(*clock_edges(corner.dir / "reference"))


def carrier_model(oscillator, window=None):
    c2, c1, _ = oscillator["coefficients"]
    offset = oscillator["vt_lock"] - oscillator["vt_mid"]
    text = (f".model carrier vco_carrier f0={F_TARGET} vt0={oscillator['vt_lock']} kv={2 * c2 * offset + c1} "
            f"k2={c2} fnom={F_TARGET} amp={oscillator['amp']} vcm={oscillator['common']} rout=10")
    if window:
        text += " " + " ".join(f"{name}={value:.6g}" for name, value in window.items())
    return text


def deck(corner, oscillator, phase0, stop, waves, held=False, vc=None, window=None):
    step = window["coarse"] if window else MAX_STEP
    return body(corner, oscillator, phase0, held, vc, window) + control(waves, stop, step, [CARRIER])


def body(corner, oscillator, phase0, held=False, vc=None, window=None):
    vt = oscillator["vt_lock"]
    lines, used = blocks(held)
    drives = [logic_source(name, name, level, corner.vdd).strip() for name, level in LEVELS.items() if name in used]
    if held:
        drives.append(logic_source("sen", "sen", 1, corner.vdd).strip())
    else:
        drives += [f"vsen sen_drive 0 pwl(0 0 {SEN_ON} 0 {SEN_ON + 100e-12} {corner.vdd})", "rsen sen_drive sen 1k"]
    ports = set(top.instances()[0])
    undriven = (used & ports) - set(LEVELS) - OUTPUTS - {"vdd", "vss", "refin", "sen"}
    if undriven:
        raise BenchError(f"the sampling runs drive no level onto {', '.join(sorted(undriven))}")

    if held:
        loop = f"vvc vc 0 {vt if vc is None else vc}\nvvt vt 0 {vt}"
        state = ""
    else:
        filter_nodes = " ".join(f"v(xlpf.{node})={vt}" for node in top.capacitor_nodes(corner.netlist, "lpf"))
        loop = ""
        state = f"v(vc)={vt} v(vt)={vt} {filter_nodes}"

    # fb from the oscillator's phase, rising with the reference as in lock
    phase = F_TARGET * REFERENCE_DELAY / DIVISION
    fb = (f"bfb fb 0 v = {corner.vdd / 2} * (1 + tanh(20 * sin(6.283185307 * "
          f"(({F_TARGET} * time + v(excess)) / {DIVISION} - {phase:.6f}))))")
    return "\n".join([
        f"* kerfclk sampling loop from the top level around the oscillator model{' (vc held)' if held else ''}",
        corner.includes(),
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        reference(REFERENCE_DELAY).strip(),
        *drives,
        *lines,
        loop,
        "nosc vt tp tn excess carrier",
        carrier_model(oscillator, window),
        fb,
        f".ic v(excess)={phase0} {state}",
        reference_start(corner, REFERENCE_DELAY, "xrefbuf"),
    ])


def cycles(time, current, ck, tank, threshold):
    """Mean pump current and the oscillator's lead for every whole reference cycle after DETECTOR_START.

    A cycle runs from one falling edge of ck (the hold starts) to the next. The lead is in cycles of
    the carrier at the edge, so a tank falling crossing before the edge counts positive.
    """
    edges = measure.crossings(time, ck, threshold, -1)
    edges = edges[edges > DETECTOR_START]
    if len(edges) < 2:
        raise BenchError(f"{len(edges)} falling edge(s) of ck after {DETECTOR_START * 1e9:.1f} ns, at least 2 are needed")
    periods = np.diff(edges)
    if np.any(np.abs(periods - T_REF) > 0.01 * T_REF):
        raise BenchError(f"ck periods {np.round(periods * 1e12, 1).tolist()} ps: an edge is missing or moving")
    falling = measure.crossings(time, tank, 0.0, -1)
    late = measure.phase_error(falling, edges[:-1], T_CARRIER)

    # charge over each cycle, by the trapezoid rule on the solver's own points
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, charge)
    return -late / T_CARRIER, np.diff(at_edges) / np.diff(edges)


def held_run(corner, oscillator, phase, target, vc=None, window=None):
    """Each whole cycle's lead and mean pump current with vc held, the oscillator started at phase."""
    ngspice(target, "detector", deck(corner, oscillator, phase, DETECTOR_STOP,
                                     ["i(vvc)", "v(ck)", "v(tp)", "v(tn)"], held=True, vc=vc, window=window))
    waves = measure.read_wrdata(target / "waves.txt")
    if window:
        check_edges(target, waves, corner, window)

    # what the pump drives into vc enters the holding source at its + terminal
    return cycles(waves["time"], waves["i(vvc)"], waves["v(ck)"], waves["v(tp)"] - waves["v(tn)"], corner.vdd / 2)


def check_edges(name, waves, corner, window):
    """Fails the run if an edge of ck after refbuf's start falls outside the windowed carrier's full swing."""
    time = waves["time"]
    edges = np.concatenate([measure.crossings(time, waves["v(ck)"], corner.vdd / 2, direction) for direction in (-1, 1)])
    stray = outside_swing(edges[edges > REFERENCE_HOLD], window)
    if len(stray):
        raise BenchError(f"{name}: {len(stray)} edge(s) of ck outside the carrier's full swing, the first at "
                         f"{stray.min() * 1e9:.4f} ns")


def detector(corner, oscillator, vc=None, name="detector", phases=DETECTOR_PHASES):
    """Pump current against the oscillator's phase at each of phases, with vc held (at the lock point by default).

    Every whole cycle counts in the fit with its own measured phase, so a clock edge that still moves
    does not smear the result. null is the oscillator's excess phase (the .ic of v(excess)) where the
    current falls through zero as the oscillator moves ahead, and late_at_null the time from the falling
    edge of ck to the tank's falling crossing there.
    """
    if not CARRIER.is_file():
        raise BenchError(f"{CARRIER} is missing: run make models")
    folder = corner.dir / name

    def job(phase):
        def run():
            leads, currents = held_run(corner, oscillator, phase, folder / f"phase{phase:.2f}", vc)
            return leads, currents, leads - phase
        return run

    results = run_all([job(phase) for phase in phases])
    leads = np.concatenate([run[0] for run in results])
    currents = np.concatenate([run[1] for run in results])
    fit = measure.detector_null(leads, currents, falling=True)

    # lead = excess phase + a constant that the clock edges set, taken as a circular mean
    shifts = np.concatenate([run[2] for run in results])
    shift = float(np.angle(np.mean(np.exp(2j * np.pi * shifts))) / (2 * np.pi))
    late = -fit["null"] * T_CARRIER
    return dict(fit, null=(fit["null"] - shift) % 1.0,
                late_at_null=float((late + T_CARRIER / 2) % T_CARRIER - T_CARRIER / 2),
                currents=np.array([np.mean(run[1]) for run in results]))


def own_null(corner, oscillator, null, span=NULL_SPAN, name="settle_null", full=False):
    """The null of the settling run's own deck: the model oscillator's excess phase where the pump's mean
    current is zero, from held runs span seconds either side of the detector fit's null. full runs the
    full carrier at MAX_STEP instead of the windowed one, as the settling run does with full.

    This null sits up to about 2 ps from the transistor loop's, and the settling run settles here. We take
    the difference to come from the stiff model tank, which the sampler cannot kick as it kicks the real
    one; that was not isolated further.
    """
    folder = corner.dir / name
    window = None if full else settle_window(corner)

    def job(index, phase):
        def run():
            leads, currents = held_run(corner, oscillator, phase, folder / f"phase{index}", window=window)
            return -leads * T_CARRIER, currents
        return run

    shift = span / T_CARRIER
    results = side_by_side([job(index, null["null"] + sign * shift) for index, sign in enumerate((-1, 1))])
    late = np.concatenate([run[0] for run in results])
    currents = np.concatenate([run[1] for run in results])
    found = measure.pump_null(late, currents, T_CARRIER)
    return dict(null, null=measure.excess_at(null["null"], null["late_at_null"], found["null"], T_CARRIER),
                late_at_null=found["null"], kpd_a_per_rad=found["kpd_a_per_rad"], errors=late, currents=currents)


def settle(corner, oscillator, null, name="settle", full=False):
    """Pump enabled at SEN_ON with the oscillator a quarter cycle late of the null, until the loop has settled.

    settled_pct is the worse of the projected final error and the worst error of the last ten cycles, both
    from the null and as a share of the start, and is None when the run reached SETTLE_LIMIT unsettled.
    """
    folder = corner.dir / name
    window = None if full else settle_window(corner)
    start = null["null"] + START_OFFSET
    span = STILL_SPAN // STILL_EVERY

    def phases(folder):
        waves = measure.read_wrdata(folder / "waves.txt")
        time = waves["time"]
        samples = measure.crossings(time, waves["v(ck)"], corner.vdd / 2, -1)
        samples = samples[samples > SEN_ON + 100e-12]
        return waves, samples, np.interp(samples, time, waves["v(excess)"])

    def judge(found):
        means = measure.ten_cycle_means(found, null["null"], CYCLES, STILL_EVERY, 2 * span + SETTLE_AGREE)
        noise = measure.mean_noise(found, null["null"], CYCLES)
        verdict = measure.settle_projection(means, noise, found[0] - null["null"], span, SETTLE_AGREE,
                                            SETTLE_TOLERANCE)
        return dict(verdict, noise=noise)

    def settled(folder):
        return judge(phases(folder)[2])["settled"]

    # each pause falls half a cycle after a sampling edge, so the edge is in the waves written there
    checks = [SEN_ON + (count + 0.5) * T_REF for count in range(SETTLE_FIRST, SETTLE_LIMIT + 1, STILL_EVERY)]
    ended = ngspice_until(folder, name, body(corner, oscillator, start, window=window),
                          ["v(excess)", "v(vt)", "v(ck)"], checks[-1], checks[:-1], settled,
                          window["coarse"] if window else MAX_STEP, [CARRIER])
    waves, samples, found = phases(folder)
    if window:
        check_edges(name, waves, corner, window)
    count = len(samples) - 1
    period = measure.ck_period(samples, count)
    if abs(period - T_REF) > PERIOD_TOLERANCE:
        raise BenchError(f"{name}: ck period {period * 1e12:.3f} ps over the run, not within "
                         f"{PERIOD_TOLERANCE * 1e12} ps of the source's")
    figures = measure.settling(found, null["null"], CYCLES)
    verdict = judge(found)

    projected_pct = None
    if verdict["projected"] is not None:
        projected_pct = abs(verdict["projected"]) / abs(figures["start"]) * 100
    settled_pct = max(projected_pct, figures["worst_pct"]) if verdict["settled"] else None
    return dict(figures, period=period, cycles=count, phases=found, vt_end=float(waves["v(vt)"][-1]),
                moved=float(verdict["means"][-1] - verdict["means"][-1 - span]), stopped=verdict["settled"],
                ended=ended, means=verdict["means"], ratios=verdict["ratios"], projections=verdict["projections"],
                projected=verdict["projected"], projected_pct=projected_pct, noise=verdict["noise"],
                floor=verdict["floor"], settled_pct=settled_pct)
